* ocobpf ring: 100 mV step on VIN at 1 us, late over early ringing at OUT
.include benches/fixture.inc
.include benches/nominal_guess.inc
vsig vin_src vin_dc dc 0 pulse(0 100m 1u 1n 1n 1 2)
ven en 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.t) v(vdd)
let rail = @vdd[dc]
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
* range 1 starts from range 0's current times their typical ratio
let start = $itune * 1.07
set itune_start = "$&start"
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
