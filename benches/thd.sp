* ocobpf thd: 100 mV peak at f0, Itune placed, both ranges
.include benches/fixture.inc
.include benches/nominal_guess.inc
vsig vin_src vin_dc dc 0 sin(0 100m 1.25e6)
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
tran 4n 28u 0 4n
wrdata thd_r0.txt v(out)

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
alter @vsig[sin] = [ 0 100m 2.5e6 ]
tran 2n 24u 0 2n
wrdata thd_r1.txt v(out)
rusage time
.endc
.end
