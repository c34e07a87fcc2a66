ocobpf startup: bias and core from VDD ramps, EN and RANGE

.param tramp=1u vstart=0 ena=1 ten=10u ngic=0
.param forceon=0 forcelevel=0 rangehigh=0 tfall=30u parklevel=0.5 parkon=0

* supply, enable and reference
vsup vdd 0 pwl(0 {vdd*vstart} {tramp} {vdd})
vbiasdd vdd vddb 0
ven enin 0 pwl(0 {vdd*vstart*ena} {tramp} {vdd*ena} {max(ten,tramp+1n)} {vdd*ena} {max(ten,tramp+1n)+1n} {vdd})
ren enin en 100
vrefsrc vrefin 0 pwl(0 {vdd*vstart/2} {tramp} {vdd/2})
rref vrefin vref 1k
vmid mid 0 pwl(0 {vdd*vstart/2} {tramp} {vdd/2})

* Itune sink, 16 uA
* A mirror fed from the tester's own supply, so that the pin sees a real
* compliance while VDD or EN is low.
vtest vtest 0 3.3
isink vtest isref 16u
xsinkref isref isref 0 0 sg13_hv_nmos w=10u l=2u ng=2
xsink itsink isref 0 0 sg13_hv_nmos w=10u l=2u ng=2
vitune itune itsink 0

xbias vddb 0 en itune vref vc vbn vbp vcasp vcasn ocobpf_bias

* consumers, drains at VDD/2
* The VBN copy through vcbn is the bias current that the cases judge. The
* 160 um copy stands in for the buffer's bias devices on VBN.
xcvc dvc vc vdd vdd sg13_hv_pmos w=40u l=2u ng=8
vcvc dvc mid 0
xcbn dbn vbn 0 0 sg13_hv_nmos w=10u l=2u ng=2
vcbn mid dbn 0
xbuf mid vbn 0 0 sg13_hv_nmos w=160u l=2u ng=32
xcbp dbp vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=4
vcbp dbp mid 0
xmirn sn vbn 0 0 sg13_hv_nmos w=10u l=2u ng=2
xcasn mid vcasn sn 0 sg13_hv_nmos w=10u l=1u ng=2
xmirp sp vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=4
xcasp mid vcasp sp vdd sg13_hv_pmos w=10u l=1u ng=2


* core: the filter as blocks, so that P and the parked plate are bench nodes
* It shares the supply ramp and EN with the bias above but has its own
* supply branch, so the bias supply current is still read alone.
vfdd vdd vddf 0
xfsinkc itf isref 0 0 sg13_hv_nmos w=10u l=2u ng=2
vitf itunef itf 0
xfbias vddf 0 en itunef vref vcf vbnf vbpf vcaspf vcasnf ocobpf_bias
xfcore vddf 0 en vcf vref vcaspf vcasnf t p ocobpf_core
xfbank vddf 0 rng vref vcf t p ocobpf_cbank
xfbuf vddf 0 en vbnf t out out ocobpf_buf
xfin vddf 0 0 0 vinf vref t ocobpf_input
rfin vref vinf 50
rload out adc 200
cadc adc 0 5p
cwt t 0 10f
cwp p 0 2f
vrng rng 0 pwl(0 {vdd*rangehigh*vstart} {tramp} {vdd*rangehigh} {max(tfall,tramp+1n)} {vdd*rangehigh} {max(tfall,tramp+1n)+1n} 0)

* P forced to a rail through a bench switch until 50 ns after EN rises
vpforce pforce 0 pwl(0 {vdd*forcelevel*vstart} {tramp} {vdd*forcelevel})
vfctl fctl 0 pwl(0 {forceon} {ten+50n} {forceon} {ten+51n} 0)
sforce p pforce fctl 0 swforce
.model swforce sw vt=0.5 vh=0.1 ron=10 roff=1e12

* parked C plate held at a rail until RANGE falls, in the RANGE cases only
* The plate's keeper would otherwise bring it to VREF long before RANGE falls, and both cases would
* start from there. A .ic on the plate also applied in the other cases, where it fought P through the
* closed switch, or forward-biased the switch wells with the supply at 0 V.
vpark park 0 {parklevel*vdd*vstart}
vpctl pctl 0 pwl(0 {parkon} {tfall} {parkon} {tfall+1n} 0)
spark xfbank.p_switched park pctl 0 swforce

* starting guess near VREF for the first Newton steps, scaled with the supply at t = 0
.nodeset v(t)={vdd*vstart/2} v(p)={(vdd/2-0.25)*vstart}
.nodeset v(xfin.r1)={vdd*vstart/2} v(xfin.r2)={vdd*vstart/2} v(xfin.r3)={vdd*vstart/2} v(xfin.r4)={vdd*vstart/2}
+ v(xfin.r5)={vdd*vstart/2}

* Forced start: NG is held at ngic for the initial operating point. The
* start-up cases keep ngic at 0, which is where NG sits anyway (no supply at
* t = 0, or EN low with NG clamped).
.ic v(xbias.ng)={ngic}

* The case that holds the parked plate at VDD finds its operating point at ff_cold with the Sparse
* solver but only through the transient fallback with KLU, so this deck keeps Sparse.
.options method=gear reltol=1e-4 sparse

.control
set wr_singlescale
set wr_vecnames
save vcbn#branch vbiasdd#branch vitune#branch v(t) v(vref)

* forced-start reference
alterparam vstart=1
alterparam ena=1
alterparam ngic=0.9
reset
tran 20n 40u 0 20n
wrdata startup_forced.txt i(vcbn) i(vbiasdd) i(vitune)

* VDD ramp of 1 us, EN tied high
alterparam vstart=0
alterparam tramp=1u
alterparam ena=1
alterparam ngic=0
reset
tran 20n 51u 0 20n
wrdata startup_ramp1u.txt i(vcbn) v(t) v(vref)

* VDD ramp of 1 ms, EN tied high
* A 100 ns step cap keeps this run short on the extracted core (the others take 20 ns). The settling
* judged after the ramp takes microseconds, and the solver still shortens its steps there.
alterparam tramp=1m
reset
tran 100n 1.05m 0 100n
wrdata startup_ramp1ms.txt i(vcbn) v(t) v(vref)

* VDD up, EN rises at 10 us
alterparam tramp=1u
alterparam ena=0
alterparam ten=10u
reset
tran 20n 60u 0 20n
wrdata startup_en.txt i(vcbn) v(t) v(vref) i(vbiasdd) i(vitune)

* P forced to 0 V, then to VDD, until just after the hold switches open
alterparam forceon=1
alterparam forcelevel=0
reset
tran 20n 60u 0 20n
wrdata startup_p_low.txt v(t) v(vref)
alterparam forcelevel=1
reset
tran 20n 60u 0 20n
wrdata startup_p_high.txt v(t) v(vref)

* RANGE falls at 30 us with the parked C plate started at VSS, then at VDD
alterparam forceon=0
alterparam vstart=1
alterparam ena=1
alterparam rangehigh=1
alterparam parklevel=0
alterparam parkon=1
reset
tran 20n 80u 0 20n
wrdata startup_range_low.txt v(t) v(vref)
alterparam parklevel=1
reset
tran 20n 80u 0 20n
wrdata startup_range_high.txt v(t) v(vref)
rusage time
.endc
.end
