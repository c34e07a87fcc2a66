* ocobpf_input: the tuning reference at the filter's input, with Rf loaded by a held tank and open
vdd vdd 0 {vdd}
vref_src vref_src 0 {vdd/2}
rref vref_src vref 100

* REF at 2.5 MHz from the level shifter, TUNE high
vtune tune 0 {vdd}
vrefclk refclk_src 0 pulse(0 {vdd} 0.2u 1n 1n 199n 400n)
rrefclk refclk_src refclk 1k

* T held at VREF, the heaviest load Rf can put on the taps
xload vdd 0 tune refclk vin vref t1 ocobpf_input
vt1 t1 vref 0
* T open, the lightest
xopen vdd 0 tune refclk vin vref t2 ocobpf_input
rt2 t2 vref 1g
vin vin vref 0

.control
set wr_singlescale
set wr_vecnames
save xload.a xopen.a vref vdd#branch
tran 1n 2.2u
wrdata refwave.txt v(xload.a) v(xopen.a) v(vref) i(vdd)
rusage time
.endc
.end
