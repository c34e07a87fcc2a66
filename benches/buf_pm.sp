* ocobpf_buf loop gain into the ADC load
vdd vdd 0 {vdd}
ven en 0 {vdd}
vref vref 0 {vdd/2}
iitune itune 0 16u
xbias vdd 0 en itune vref vc vbn vbp vcasp vcasn ocobpf_bias

* tank node, Rf and Cf
rtank vref in 40k
ctank in 0 5.6p

xbuf vdd 0 en vbn in out fb ocobpf_buf

* loop break: DC closed through L, test signal through C
lloop out fb 1G
cinject fb inject 1
vinject inject 0 dc 0 ac 1

* ADC sampling load
rload out adc 200
cload adc 0 5p

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(out) v(fb)
ac dec 50 10 2G
wrdata buf_pm.txt v(out) v(fb)
rusage time
.endc
.end
