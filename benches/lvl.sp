ocobpf lvl: level shifters with the bias, their edges, static currents, VDDD lost and a slow VDD ramp
.include cells/ocobpf_bias.spice

.param tdrop=100 tramp=1u tend=1 ramped=0 enabled=1 ton=10 tdata=40

* supplies
* VDDD can be dropped at tdrop (in us) while VDD stays up. In the ramp case VDDD is up from the start and
* VDD, EN and AUTO rise together over tramp.
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vlvl vdd vdd_lvl 0
vdsup vddd 0 pwl(0 0 1u {vddd} {tdrop*1u} {vddd} {tdrop*1u+1u} {vddd*tend})
vdlvl vddd vddd_lvl 0

* bias, with a 20 uA Itune sink from the tester's own supply
vtest vtest 0 3.3
isink vtest isref 20u
xsinkref isref isref 0 0 sg13_hv_nmos w=10u l=2u ng=2
xsink itune isref 0 0 sg13_hv_nmos w=10u l=2u ng=2
vrefsrc vrefin 0 pwl(0 0 {tramp} {vdd/2})
rref vrefin vref 100
xbias vdd 0 en itune vref vc vbn vbp vcasp vcasn ocobpf_bias

* EN and AUTO rise at ton (10 us) and AUTO toggles 15 and 20 us after the inputs rise. In the ramp case
* both sources sit at 0 V on a base tied to VDD, so EN and AUTO follow the ramp. With enabled=0, EN stays
* low.
ven ensrc enbase pwl(0 0 {ton*1u} 0 {ton*1u+1n} {vdd*(1-ramped)*enabled})
vauto autosrc enbase pwl(0 0 {ton*1u} 0 {ton*1u+1n} {vdd*(1-ramped)} {tdata*1u+15u} {vdd*(1-ramped)}
+ {tdata*1u+15.001u} 0 {tdata*1u+20u} 0 {tdata*1u+20.001u} {vdd*(1-ramped)})
rbaseup vdd enbase {0.001+1e12*(1-ramped)}
rbasedown enbase 0 {0.001+1e12*ramped}
renpin ensrc en 1k
rauto autosrc auto 1k

* controller side: every VDDD input rises at tdata (40 us) and falls 10 us later, through the kit's buffer
vdata data 0 pwl(0 0 {tdata*1u} 0 {tdata*1u+1n} {vddd} {tdata*1u+10u} {vddd} {tdata*1u+10.001u} 0)
xbtune tune_d data vddd 0 sg13g2_buf_1
xbref ref_d data vddd 0 sg13g2_buf_1
xbpre pre_d data vddd 0 sg13g2_buf_1
xbc0 code_d0 data vddd 0 sg13g2_buf_1
xbc1 code_d1 data vddd 0 sg13g2_buf_1
xbc2 code_d2 data vddd 0 sg13g2_buf_1
xbc3 code_d3 data vddd 0 sg13g2_buf_1
xbc4 code_d4 data vddd 0 sg13g2_buf_1
xbc5 code_d5 data vddd 0 sg13g2_buf_1

* analog side: SIGN and RANGE at VDD level through 1 kohm
vhigh hsrc 0 pwl(0 0 {tdata*1u} 0 {tdata*1u+1n} {vdd} {tdata*1u+10u} {vdd} {tdata*1u+10.001u} 0)
rsign hsrc sign 1k
rrange hsrc range 1k

xdut vdd_lvl 0 vddd_lvl en auto vbn vbp range sign tune_d ref_d pre_d code_d0 code_d1 code_d2
+ code_d3 code_d4 code_d5 en_d range_d sign_d tune ref pre act code0 code1 code2 code3 code4 code5 ocobpf_lvl

* loads
* Standard-cell inputs on the VDDD side. On the VDD side a thick-oxide inverter and the estimated gate and
* wire load of the next stage: the comparator's latch and the input switch on REF, the input switch on
* TUNE, the comparator's precharge on PRE, the DAC's and comparator's enables on ACT, a DAC bit on CODEk.
xlen len en_d vddd 0 sg13g2_buf_1
xlrg lrg range_d vddd 0 sg13g2_buf_1
xlsg lsg sign_d vddd 0 sg13g2_buf_1
cwen en_d 0 5f
cwrg range_d 0 5f
cwsg sign_d 0 5f
xltune tune ltune 0 0 vdd loadinv
xlref ref lref 0 0 vdd loadinv
xlpre pre lpre 0 0 vdd loadinv
xlact act lact 0 0 vdd loadinv
xlc0 code0 lc0 0 0 vdd loadinv
xlc1 code1 lc1 0 0 vdd loadinv
xlc2 code2 lc2 0 0 vdd loadinv
xlc3 code3 lc3 0 0 vdd loadinv
xlc4 code4 lc4 0 0 vdd loadinv
xlc5 code5 lc5 0 0 vdd loadinv
ctune tune 0 100f
cref ref 0 150f
cpre pre 0 50f
cact act 0 200f
cc0 code0 0 50f
cc1 code1 0 50f
cc2 code2 0 50f
cc3 code3 0 50f
cc4 code4 0 50f
cc5 code5 0 50f

.subckt loadinv in out vss vsub vdd
xn out in vss vsub sg13_hv_nmos w=1u l=0.45u ng=1
xp out in vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
.ends

.options method=gear reltol=1e-4

.control
set wr_singlescale
set wr_vecnames

* edges and static states
save v(auto) v(tune_d) v(ref_d) v(pre_d) v(code_d0) v(code_d1) v(code_d2) v(code_d3) v(code_d4) v(code_d5)
+ v(sign) v(range) v(tune) v(ref) v(pre) v(act) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(en_d) v(range_d) v(sign_d) v(vdd) v(vddd) vlvl#branch vdlvl#branch
tran 1n 65u 0 10n
rusage time
wrdata lvl_edges.txt v(auto) v(tune_d) v(ref_d) v(pre_d) v(code_d0) v(code_d1) v(code_d2) v(code_d3)
+ v(code_d4) v(code_d5) v(sign) v(range) v(tune) v(ref) v(pre) v(act) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(en_d) v(range_d) v(sign_d) v(vdd) v(vddd) vlvl#branch vdlvl#branch

* shifters alone
* The extracted netlist renames the detectors' devices, so their current cannot be probed and subtracted.
* Instead EN stays low here, which turns off the bias and with it both detectors. Nothing waits for the
* bias, so AUTO rises at 2 us, the inputs at 35 us, and the run stops as they fall. Leakage through the
* detectors' floating nodes takes about 30 us to settle to the 10 pA level on VDD.
alterparam enabled=0
alterparam ton=2
alterparam tdata=35
reset
save vlvl#branch vdlvl#branch v(vdd) v(vddd)
tran 10n 45u 0 100n
rusage time
wrdata lvl_idle.txt vlvl#branch vdlvl#branch v(vdd) v(vddd)

* VDDD lost at 45 us with every input high, VDD and EN up
alterparam enabled=1
alterparam ton=10
alterparam tdata=40
alterparam tdrop=45
alterparam tend=0
reset
save v(tune) v(ref) v(pre) v(act) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(vdd) v(vddd)
tran 5n 58u 0 100n
rusage time
wrdata lvl_vdddoff.txt v(tune) v(ref) v(pre) v(act) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(vdd) v(vddd)

* VDD ramp of 1 ms with VDDD up and EN and AUTO tied to VDD
alterparam tdrop=100
alterparam tend=1
alterparam tramp=1m
alterparam ramped=1
reset
save v(vdd) v(xdut.vgood) v(en_d) v(vddd)
tran 250n 1.05m 0 250n
rusage time
wrdata lvl_ramp.txt v(vdd) v(xdut.vgood) v(en_d) v(vddd)
.endc
.end
