* ocobpf noise: output noise over the -3 dB band, referred to VIN, Itune placed
.include benches/fixture.inc
.include benches/nominal_guess.inc
vsig vin_src vin_dc 0
ven en 0 {vdd}

* KLU gives wrong .noise results, so this deck keeps the Sparse solver.
.options sparse

.control
set wr_singlescale
set wr_vecnames
save all
let rail = @vdd[dc]
set rail = "$&rail"

alter vrange dc = 0
set carrier = 1.25e6
.endc
.include benches/place.inc
.control
ac dec 400 200k 8meg
wrdata noise_ac_r0.txt v(out)
noise v(out) vbias dec 400 200k 8meg
setplot previous
wrdata noise_r0.txt onoise_spectrum

alter vrange dc = $rail
set carrier = 2.5e6
* range 1 starts from range 0's current times their typical ratio
let start = $itune * 1.07
set itune_start = "$&start"
.endc
.include benches/place.inc
.control
ac dec 400 400k 16meg
wrdata noise_ac_r1.txt v(out)
noise v(out) vbias dec 400 400k 16meg
setplot previous
wrdata noise_r1.txt onoise_spectrum
rusage time
.endc
.end
