* ocobpf noise sources: per-device output noise with Itune placed, both ranges
.include benches/fixture.inc
.include benches/nominal_guess.inc
vsig vin_src vin_dc 0
ven en 0 {vdd}

* KLU gives wrong .noise results, so this deck keeps the Sparse solver.
.options sparse

.control
set wr_singlescale
set wr_vecnames
set filetype = binary
save all
let rail = @vdd[dc]
set rail = "$&rail"

alter vrange dc = 0
set carrier = 1.25e6
.endc
.include benches/place.inc
.control
echo "itune_r0 = $itune"
ac dec 400 200k 8meg
wrdata sources_ac_r0.txt v(out) v(vin_src) v(vin) v(xdut.t)

* The last argument asks for every device's own spectrum in the noise1 plot.
noise v(out) vbias dec 400 200k 8meg 1
setplot previous
wrdata sources_total_r0.txt onoise_spectrum
write sources_r0.raw

alter vrange dc = $rail
set carrier = 2.5e6
* range 1 starts from range 0's current times their typical ratio
let start = $itune * 1.07
set itune_start = "$&start"
.endc
.include benches/place.inc
.control
echo "itune_r1 = $itune"
ac dec 400 400k 16meg
wrdata sources_ac_r1.txt v(out) v(vin_src) v(vin) v(xdut.t)
noise v(out) vbias dec 400 400k 16meg 1
setplot previous
wrdata sources_total_r1.txt onoise_spectrum
write sources_r1.raw
rusage time
.endc
.end
