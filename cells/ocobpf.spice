* ocobpf: tunable band-pass, active-inductor tank, output buffer and the tuning loop's front
* The ports after AUTO face the tuning controller (ocobpf_tune, on VDDD): TUNE_D to CODE_D5 come from it,
* EN_D, RANGE_D and SIGN_D go to it.
.subckt ocobpf VDD VSS VIN VREF ITUNE RANGE EN OUT VDDD AUTO TUNE_D REF_D PRE_D CODE_D0 CODE_D1 CODE_D2
+ CODE_D3 CODE_D4 CODE_D5 EN_D RANGE_D SIGN_D

XBIAS VDD VSS EN ITUNE VREF VC VBN VBP VCASP VCASN ocobpf_bias
XCORE VDD VSS EN VC VREF VCASP VCASN T P ocobpf_core
XBANK VDD VSS RANGE VREF VC T P ocobpf_cbank
XBUF VDD VSS EN VBN T OUT OUT ocobpf_buf
XIN VDD VSS TUNE REF VIN VREF T ocobpf_input

* self-tuned mode
XLVL VDD VSS VDDD EN AUTO VBN VBP RANGE SIGN TUNE_D REF_D PRE_D CODE_D0 CODE_D1 CODE_D2 CODE_D3 CODE_D4
+ CODE_D5 EN_D RANGE_D SIGN_D TUNE REF PRE ACT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 ocobpf_lvl
XDAC VDD VSS ACT VBN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 ITUNE ocobpf_dac
XCMP VDD VSS ACT VBN PRE REF OUT SIGN ocobpf_cmp

* estimated wiring between the drawn blocks
* The core (mirrored so that its ports face down), the input block and the buffer (turned half round) sit
* above the bank's port column, 10 um off it. Metal4 at 1 um extracts at 0.068 fF/um.
CWT T VSS 10f   $ bank to core 33 um, to the input 15 um, to the buffer 40 um, and vias
CWP P VSS 2f    $ bank to core, 10 um straight across the gap
CWO OUT VSS 4f  $ buffer to the OUT pin, about 50 um
CWV VIN VSS 4f  $ VIN pin to the input block, about 50 um
.ends ocobpf
