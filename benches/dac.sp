* ocobpf_dac: the Itune law over all 64 codes into the bias's replica, and the leakage with ACT low
.include cells/ocobpf_bias.spice

* supply, enable and reference
vsup vdd 0 {vdd}
vdac vdd vdda 0
ven enin 0 {vdd}
ren enin en 100
vrefsrc vrefin 0 {vdd/2}
rref vrefin vref 100

xbias vdd 0 en itune vref vc vbn vbp vcasp vcasn ocobpf_bias

* DAC on the replica's input
vit itune itdac 0
xdut vdda 0 act vbn code0 code1 code2 code3 code4 code5 itdac ocobpf_dac

* level-shifter outputs, VDD level through 1 kohm
vact actin 0 {vdd}
ract actin act 1k
vc0 c0in 0 0
rc0 c0in code0 1k
vc1 c1in 0 0
rc1 c1in code1 1k
vc2 c2in 0 0
rc2 c2in code2 1k
vc3 c3in 0 0
rc3 c3in code3 1k
vc4 c4in 0 0
rc4 c4in code4 1k
vc5 c5in 0 0
rc5 c5in code5 1k

* outside Itune sink for the off case
* The tester's mirror runs from its own supply, as the ITUNE pin would see it with AUTO low.
vtest vtest 0 {vdd}
isink vtest isref 0
xsinkref isref isref 0 0 sg13_hv_nmos w=10u l=2u ng=2
xsink itsink isref 0 0 sg13_hv_nmos w=10u l=2u ng=2
vext itune itsink 0

.options rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
save vit#branch vdac#branch vdd itune xdut.vx

op
let level = v(vdd)
set vhigh = $&level
destroy all

* law
setplot const
let law = vector(64)
let supply = vector(64)
let code = 0
while code < 64
  setplot const
  let b0 = $vhigh*(code - 2*floor(code/2))
  let b1 = $vhigh*(floor(code/2) - 2*floor(code/4))
  let b2 = $vhigh*(floor(code/4) - 2*floor(code/8))
  let b3 = $vhigh*(floor(code/8) - 2*floor(code/16))
  let b4 = $vhigh*(floor(code/16) - 2*floor(code/32))
  let b5 = $vhigh*floor(code/32)
  alter vc0 dc = $&b0
  alter vc1 dc = $&b1
  alter vc2 dc = $&b2
  alter vc3 dc = $&b3
  alter vc4 dc = $&b4
  alter vc5 dc = $&b5
  op
  let const.law[code] = i(vit)
  let const.supply[code] = i(vdac)
  destroy $curplot
  let code = code + 1
end
let dac_idd63_ua = supply[63]*1e6
print dac_idd63_ua

* headroom at code 63
op
let dac_out_vds_mv = (v(itune) - v(xdut.vx))*1e3
let dac_main_vds_mv = v(xdut.vx)*1e3
print dac_out_vds_mv dac_main_vds_mv
destroy $curplot

setplot new
let code = vector(64)
let current = const.law
setscale code
wrdata dac_law.txt current
let current = const.supply
wrdata dac_supply.txt current

* ACT low, code 63, with the pin left to the replica and then held by an outside 16 uA sink
alter vact dc = 0
op
let leak = abs(i(vit))
let idd = abs(i(vdac))
set leakopen = $&leak
set iddopen = $&idd
alter isink dc = 16u
op
let leak = abs(i(vit))
let dac_off_na = 0.5*($leakopen + leak + abs($leakopen - leak))*1e9
let dac_idd_off_na = $iddopen*1e9
print dac_off_na dac_idd_off_na
rusage time
.endc
.end
