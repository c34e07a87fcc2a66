* ocobpf ac: Q and gain at f0 with Itune placed, both ranges
.include benches/fixture.inc
.include benches/nominal_guess.inc
vsig vin_src vin_dc 0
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
ac dec 200 200k 8meg
wrdata ac_r0.txt v(out) v(xdut.t)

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
ac dec 200 400k 16meg
wrdata ac_r1.txt v(out) v(xdut.t)
rusage time
.endc
.end
