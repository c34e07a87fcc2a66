* ocobpf tdrift: f0 at -40 C and 125 C with Itune held from a placement at 27 C
.include benches/fixture.inc
vsig vin_src vin_dc 0
ven en 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.t) v(vdd)
let rail = @vdd[dc]
set rail = "$&rail"

alter vrange dc = 0
set carrier = 1.25e6
.endc
.include benches/place.inc
.control
ac dec 200 100k 10meg
wrdata tdrift_r0_nom.txt v(xdut.t)
option temp = -40
ac dec 200 100k 10meg
wrdata tdrift_r0_cold.txt v(xdut.t)
option temp = 125
ac dec 200 100k 10meg
wrdata tdrift_r0_hot.txt v(xdut.t)
option temp = 27

alter vrange dc = $rail
set carrier = 2.5e6
.endc
.include benches/place.inc
.control
ac dec 200 200k 20meg
wrdata tdrift_r1_nom.txt v(xdut.t)
option temp = -40
ac dec 200 200k 20meg
wrdata tdrift_r1_cold.txt v(xdut.t)
option temp = 125
ac dec 200 200k 20meg
wrdata tdrift_r1_hot.txt v(xdut.t)
rusage time
.endc
.end
