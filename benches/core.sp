* ocobpf core: Zin of the active inductor with its C bank at the carrier, Itune placed

vdd vdd 0 {vdd}
vref_src vref_src 0 {vdd/2}
rref vref_src vref 100
ven en 0 {vdd}
vrange range 0 0
iitune itune 0 dc 18u
xbias vdd 0 en itune vref vc vbn vbp vcasp vcasn ocobpf_bias
xcore vdd 0 en vc vref vcasp vcasn t p ocobpf_core
xbank vdd 0 range vref vc tcf p ocobpf_cbank

* Cf joins T only while Itune is placed, and is held at VREF while Zin is read, so that only C loads the core.
rcf tcf t 1e12
rcfhold tcf vref 1m

* Rf and the buffer's gate load, as in the filter
vsig vin 0 dc {vdd/2} ac 1
xin vdd 0 0 0 vin vref tr ocobpf_input
vsense tr t 0
xbuf vdd 0 en vbn t out out ocobpf_buf
rload out adc 200
cadc adc 0 5p

* starting guess for the operating point near VREF, as the ac and ring benches give (the supply is not altered here)
.nodeset v(t)={vdd/2} v(p)={vdd/2-0.25}

.control
set wr_singlescale
set wr_vecnames
set tank = t
save v(t) i(vsense) v(vdd)
let rail = @vdd[dc]
set rail = "$&rail"

* range 0
alter rcf = 1m
alter rcfhold = 1e12
set carrier = 1.25e6
.endc
.include benches/place.inc
.control
let microamps = $itune * 1e6
echo "itune_r0_ua = $&microamps"
alter rcf = 1e12
alter rcfhold = 1m
ac dec 100 500k 5meg
wrdata core_r0.txt v(t) i(vsense)

* range 1
alter vrange dc = $rail
alter rcf = 1m
alter rcfhold = 1e12
set carrier = 2.5e6
.endc
.include benches/place.inc
.control
let microamps = $itune * 1e6
echo "itune_r1_ua = $&microamps"
alter rcf = 1e12
alter rcfhold = 1m
ac dec 100 500k 5meg
wrdata core_r1.txt v(t) i(vsense)
rusage time
.endc
.end
