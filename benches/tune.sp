* ocobpf tune: f0 at both ends of the Itune span, both ranges
.include benches/fixture.inc
.include benches/nominal_guess.inc
vsig vin_src vin_dc 0
ven en 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
save v(xdut.t) v(vdd)
let rail = @vdd[dc]
set rail = "$&rail"

alter vrange dc = 0
alter iitune dc = 5e-6
ac dec 100 50k 30meg
wrdata tune_r0_imin.txt v(xdut.t)
alter iitune dc = 50e-6
ac dec 100 50k 30meg
wrdata tune_r0_imax.txt v(xdut.t)

alter vrange dc = $rail
alter iitune dc = 5e-6
ac dec 100 50k 30meg
wrdata tune_r1_imin.txt v(xdut.t)
alter iitune dc = 50e-6
ac dec 100 50k 30meg
wrdata tune_r1_imax.txt v(xdut.t)
rusage time
.endc
.end
