* ocobpf core: Zin of the active inductor with its C bank, at 1.25 and 2.5 MHz
.include cells/ocobpf_bias.spice
.include cells/ocobpf_cbank.spice
.include cells/ocobpf_buf.spice

vdd vdd 0 {vdd}
vref_src vref_src 0 {vdd/2}
rref vref_src vref 100
ven en 0 {vdd}
vrange range 0 0
iitune itune 0 dc 18u
xbias vdd 0 en itune vref vc vbn vbp vcasp vcasn ocobpf_bias
xcore vdd 0 en vc vref vcasp vcasn t p ocobpf_core
* The Cf half of the bank sits on a node held at VREF, so only C loads the core.
xbank vdd 0 range vref vc tcf p ocobpf_cbank
vtcf tcf vref 0
* Rf and the buffer's gate load, as in the filter
vsig vin 0 dc {vdd/2} ac 1
xrf vin tr 0 rppd w=2u l=306u
vsense tr t 0
xbuf vdd 0 en vbn t out out ocobpf_buf
rload out adc 200
cadc adc 0 5p

* starting guess for the operating point near VREF, as the ac and ring benches give (the supply is not altered here)
.nodeset v(t)={vdd/2} v(p)={vdd/2-0.25}

.control
set wr_singlescale
set wr_vecnames
save v(t) i(vsense) v(vdd)
op
let rail = v(vdd)
set rail = "$&rail"
ac dec 100 500k 5meg
wrdata core_r0.txt v(t) i(vsense)
alter vrange dc = $rail
ac dec 100 500k 5meg
wrdata core_r1.txt v(t) i(vsense)
rusage time
.endc
.end
