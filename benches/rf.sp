* ocobpf_input: Rf, its capacitance and the input switch, against the kit's rppd of the same bars
vdd vdd 0 {vdd}
vbias mid 0 {vdd/2}

* drawn input in normal mode, driven at VIN with T held at mid-supply
vin vin mid dc 0 ac 1
vtune tune 0 0
vrefclk refclk 0 0
xdut vdd 0 tune refclk vin mid t ocobpf_input
vt t mid 0

* the schematic's bars straight from the kit
vref_in rin mid dc 0 ac 1
xr1 rin r1 0 rppd w=2u l=51u
xr2 r2 r1 0 rppd w=2u l=51u
xr3 r2 r3 0 rppd w=2u l=51u
xr4 r4 r3 0 rppd w=2u l=51u
xr5 r4 r5 0 rppd w=2u l=51u
xr6 rt r5 0 rppd w=2u l=51u
vrt rt mid 0

.control
set wr_singlescale
set wr_vecnames
save vt#branch vrt#branch vin#branch xdut.a
ac lin 3 100k 2.5meg 4.9meg
wrdata rf.txt i(vt) i(vrt) i(vin) v(xdut.a)
rusage time
.endc
.end
