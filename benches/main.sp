* ocobpf main: the filter started by EN picks its carrier over a tone at f0/2
.include benches/fixture.inc
.include benches/nominal_guess.inc
vcarrier vin_src vin_mid dc 0 sin(0 50m 1.25e6)
vtone vin_mid vin_dc dc 0 sin(0 50m 625e3)
ven en 0 dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)

* Each transient starts from rest (uic): VDD rises from 0 over 0.5 us with EN low, and EN starts the
* filter at 1 us. The transient's own operating point takes EN's dc value (high) and then drops EN at the
* first step, and with every block of the front in the filter it failed: on KLU at every corner, and on
* Sparse in range 1 at ss_cold. From rest with VDD already up, the first step failed at ff_cold (design
* notes, Open notes).

.control
set wr_singlescale
set wr_vecnames
save v(out) v(vin_src) v(xdut.t) v(vdd)
let rail = @vdd[dc]
set rail = "$&rail"

* range 0
alter vrange dc = 0
set carrier = 1.25e6
.endc
.include benches/place.inc
.control
let microamps = $itune * 1e6
echo "itune_r0_ua = $&microamps"
alter @vdd[pulse] = [ 0 $rail 0 0.5u 1n 1 2 ]
tran 10n 33.8u 0 10n uic
wrdata main_r0.txt v(out) v(vin_src)

* range 1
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
alter @vcarrier[sin] = [ 0 50m 2.5e6 ]
alter @vtone[sin] = [ 0 50m 1.25e6 ]
tran 5n 27.4u 0 5n uic
wrdata main_r1.txt v(out) v(vin_src)
rusage time
.endc
.end
