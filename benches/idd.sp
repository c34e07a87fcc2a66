* ocobpf idd: supply current with Itune placed, from a transient started by EN
.include benches/fixture.inc
vsig vin_src vin_dc 0
ven en 0 dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)

* With every block of the front in the filter, KLU does not find the EN-low operating point that the
* transient starts from (gmin and source stepping and the transient fallback all fail, at every corner),
* while it finds the same state as a plain op; Sparse finds it by dynamic gmin stepping, so this deck
* keeps Sparse.
.options method=gear reltol=1e-4 sparse

.control
set wr_singlescale
set wr_vecnames
save i(vdd) v(xdut.t) v(vdd)
let rail = @vdd[dc]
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
* range 1 starts from range 0's current times their typical ratio
let start = $itune * 1.07
set itune_start = "$&start"
.endc
.include benches/place.inc
.control
tran 20n 30u 0 20n
wrdata idd_r1.txt i(vdd)
rusage time
.endc
.end
