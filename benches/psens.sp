* ocobpf psens: f0 at 2.7 V and 3.6 V with Itune held from a placement at the corner supply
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
ac dec 200 200k 8meg
wrdata psens_r0_nom.txt v(xdut.t)
alter vdd dc = 2.7
alter ven dc = 2.7
alter vref_src dc = 1.35
alter vbias dc = 1.35
ac dec 200 200k 8meg
wrdata psens_r0_low.txt v(xdut.t)
alter vdd dc = 3.6
alter ven dc = 3.6
alter vref_src dc = 1.8
alter vbias dc = 1.8
ac dec 200 200k 8meg
wrdata psens_r0_high.txt v(xdut.t)
alter vdd dc = $rail
alter ven dc = $rail
let half = $rail / 2
alter vref_src dc = $&half
alter vbias dc = $&half

alter vrange dc = $rail
set carrier = 2.5e6
.endc
.include benches/place.inc
.control
ac dec 200 400k 16meg
wrdata psens_r1_nom.txt v(xdut.t)
alter vdd dc = 2.7
alter ven dc = 2.7
alter vrange dc = 2.7
alter vref_src dc = 1.35
alter vbias dc = 1.35
ac dec 200 400k 16meg
wrdata psens_r1_low.txt v(xdut.t)
alter vdd dc = 3.6
alter ven dc = 3.6
alter vrange dc = 3.6
alter vref_src dc = 1.8
alter vbias dc = 1.8
ac dec 200 400k 16meg
wrdata psens_r1_high.txt v(xdut.t)
rusage time
.endc
.end
