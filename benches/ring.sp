* ocobpf ring: 100 mV step on VIN at 1 us, late over early ringing at OUT
.include benches/fixture.inc
* Starting guess for the operating point. Without it Newton settled on a non-physical solution, with T
* far below VSS, on one mismatch sample in range 1, and the Itune search then read a false f0. This
* bench runs at the nominal supply only, so the guess at VDD/2 stays valid.
.nodeset v(xdut.t)={vdd/2} v(xdut.p)={vdd/2-0.25} v(xdut.xbank.p_switched)={vdd/2} v(xdut.xbank.t_switched)={vdd/2}
vsig vin_src vin_dc dc 0 pulse(0 100m 1u 1n 1n 1 2)
ven en 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.t) v(vdd)
op
let rail = v(vdd)
set rail = "$&rail"

alter vrange dc = 0
set carrier = 1.25e6
.endc
.include benches/place.inc
.control
let microamps = $itune * 1e6
echo "itune_r0_ua = $&microamps"
tran 20n 51u 0 20n
wrdata ring_r0.txt v(out)

alter vrange dc = $rail
set carrier = 2.5e6
.endc
.include benches/place.inc
.control
let microamps = $itune * 1e6
echo "itune_r1_ua = $&microamps"
tran 20n 51u 0 20n
wrdata ring_r1.txt v(out)
rusage time
.endc
.end
