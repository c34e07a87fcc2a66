* ocobpf idd: supply current with Itune placed, from a transient started by EN
.include benches/fixture.inc
vsig vin_src vin_dc 0
ven en 0 dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)

.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(xdut.t) v(vdd)
op
let rail = v(vdd)
set rail = "$&rail"

alter vrange dc = 0
set carrier = 1.25e6
.endc
.include benches/place.inc
.control
tran 20n 30u 0 20n
wrdata idd_r0.txt i(vdd)

alter vrange dc = $rail
set carrier = 2.5e6
.endc
.include benches/place.inc
.control
tran 20n 30u 0 20n
wrdata idd_r1.txt i(vdd)
rusage time
.endc
.end
