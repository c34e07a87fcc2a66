* ocobpf_lvl: level shifters between the controller (VDDD) and the analog blocks (VDD)
.subckt ocobpf_lvl VDD VSS VDDD EN AUTO VBN VBP RANGE SIGN TUNE_D REF_D PRE_D CODE_D0 CODE_D1 CODE_D2
+ CODE_D3 CODE_D4 CODE_D5 EN_D RANGE_D SIGN_D TUNE REF PRE ACT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5

* VDDD-present detector
* ABSENT is pulled up by one VBP unit and pulled down only while VDDD and EN are both high. While EN is
* low the bias is off, so XPRC holds ABSENT high and every output that depends on it stays low.
XPRP ABSENT VBP VDD VDD sg13_hv_pmos w=5u l=2u ng=1       $ one VBP unit, 2.5 uA
XPRN ABSENT VDDD PRS VSS sg13_hv_nmos w=1u l=1u ng=1      $ sinks the unit once VDDD passes about 0.8 V
XPRE PRS EN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1        $ no bias path while EN is low
XPRC ABSENT EN VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1    $ holds ABSENT high while EN is low
XPRIN PRESENT ABSENT VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1  $ slow node, small inverter
XPRIP PRESENT ABSENT VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XPRBN HOLD PRESENT VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ HOLD drives the six code gates
XPRBP HOLD PRESENT VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1

* VDD-good detector
* Q rises once VDD exceeds the drop of XGDD and XGDR at the sink's current, and XGN2 then pulls GOODB
* down against one VBP unit. The wide diode falls with temperature and the resistor's drop rises with the
* beta multiplier's current, so the threshold moves little from -40 to 125 C. With the bias off, XGTOP opens
* the chain, XGBL drains Q and XGWK holds GOODB high, so VGOOD needs a running bias.
* While VDD is still under the devices' thresholds, GOODB and the inverter float and VGOOD could follow VDD.
* XGLO takes its gate from VDDD instead, so it holds VGOOD low through that part of the ramp whatever GOODB
* does. Once GOODB falls, XGIP outdrives it by far.
XGTOP GS VBP VDD VDD sg13_hv_pmos w=20u l=2u ng=4         $ four VBP units, twice the sink, sits in triode
XGDD GD GD GS GS sg13_hv_pmos w=32u l=3u ng=4             $ wide, so its drop falls with temperature
XGDR GD Q VSS rppd w=0.5u l=360u                           $ about 190 kohm, sets the threshold near 2.5 V
XGSK Q VBN VSS VSS sg13_hv_nmos w=5u l=2u ng=1            $ one VBN unit, 5 uA
XGBL Q VDD VSS VSS sg13_hv_nmos w=0.15u l=40u ng=1        $ bleeder, well under the sink
XGN2 GOODB Q VSS VSS sg13_hv_nmos w=10u l=1u ng=2         $ wide, near its threshold at one VBP unit
XGPB GOODB VBP VDD VDD sg13_hv_pmos w=5u l=2u ng=1        $ one VBP unit
XGWK GOODB VSS VDD VDD sg13_hv_pmos w=0.15u l=40u ng=1    $ default with the bias off, far under the unit
XGIN VGOOD GOODB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1   $ slow node, small inverter
XGLO VGOOD VDDD VSS VSS sg13_hv_nmos w=0.15u l=10u ng=1   $ weak pull-down, on with VDDD alone
XGIP VGOOD GOODB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1

* ACT = AUTO and EN and VDDD present
XACN1 ACTB EN ACS1 VSS sg13_hv_nmos w=2u l=0.45u ng=1       $ series stack, twice the PMOS
XACN2 ACS1 AUTO ACS2 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XACN3 ACS2 PRESENT VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XACP1 ACTB EN VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1         $ one gate load each
XACP2 ACTB AUTO VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XACP3 ACTB PRESENT VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XACON ACT ACTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1       $ drives the DAC's and comparator's enables
XACOP ACT ACTB VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1

* up-shifters
* Each is a cross-coupled pair. The input NMOS sees only VDDD on its gate, so the PMOS pair is kept weak
* enough to be overpowered at 1.08 V. The output NOR reads the pulled-down side, so a rising input reaches
* the output through one NMOS and the NOR alone.
XTUIN TUNE_N TUNE_D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ thin oxide on VDDD, drives one gate
XTUIP TUNE_N TUNE_D VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XTUNA TUNE_A TUNE_D VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1  $ W/L 4.4 overpowers the pair at 1.08 V of gate drive
XTUNB TUNE_B TUNE_N VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XTUPA TUNE_A TUNE_B VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1   $ weak pair, W/L 0.5
XTUPB TUNE_B TUNE_A VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XTUON1 TUNE TUNE_A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1   $ pull-down of 100 fF
XTUON2 TUNE ACTB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XTUOP1 TUNE_S TUNE_A VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1  $ series pair, 4u each for a rise under 2 ns
XTUOP2 TUNE ACTB TUNE_S VDD sg13_hv_pmos w=4u l=0.4u ng=1

XRFIN REF_N REF_D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as TUNE's
XRFIP REF_N REF_D VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XRFNA REF_A REF_D VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2   $ twice the others, for a short REF rise
XRFNB REF_B REF_N VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
XRFPA REF_A REF_B VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XRFPB REF_B REF_A VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XRFON1 REF REF_A VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XRFON2 REF ACTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XRFOP1 REF_S REF_A VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2     $ REF carries the latch and the input switch
XRFOP2 REF ACTB REF_S VDD sg13_hv_pmos w=8u l=0.4u ng=2

XPEIN PRE_N PRE_D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as TUNE's, lighter load
XPEIP PRE_N PRE_D VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XPENA PRE_A PRE_D VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPENB PRE_B PRE_N VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XPEPA PRE_A PRE_B VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XPEPB PRE_B PRE_A VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XPEON1 PRE PRE_A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPEON2 PRE ACTB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XPEOP1 PRE_S PRE_A VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XPEOP2 PRE ACTB PRE_S VDD sg13_hv_pmos w=4u l=0.4u ng=1

* code bits, sized as TUNE's and held low while VDDD is absent or EN is low
XC0IN C0_N CODE_D0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC0IP C0_N CODE_D0 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XC0NA C0_A CODE_D0 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XC0NB C0_B C0_N VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XC0PA C0_A C0_B VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XC0PB C0_B C0_A VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XC0ON1 CODE0 C0_A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC0ON2 CODE0 HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC0OP1 C0_S C0_A VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XC0OP2 CODE0 HOLD C0_S VDD sg13_hv_pmos w=4u l=0.4u ng=1

XC1IN C1_N CODE_D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC1IP C1_N CODE_D1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XC1NA C1_A CODE_D1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XC1NB C1_B C1_N VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XC1PA C1_A C1_B VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XC1PB C1_B C1_A VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XC1ON1 CODE1 C1_A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC1ON2 CODE1 HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC1OP1 C1_S C1_A VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XC1OP2 CODE1 HOLD C1_S VDD sg13_hv_pmos w=4u l=0.4u ng=1

XC2IN C2_N CODE_D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC2IP C2_N CODE_D2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XC2NA C2_A CODE_D2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XC2NB C2_B C2_N VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XC2PA C2_A C2_B VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XC2PB C2_B C2_A VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XC2ON1 CODE2 C2_A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC2ON2 CODE2 HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC2OP1 C2_S C2_A VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XC2OP2 CODE2 HOLD C2_S VDD sg13_hv_pmos w=4u l=0.4u ng=1

XC3IN C3_N CODE_D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC3IP C3_N CODE_D3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XC3NA C3_A CODE_D3 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XC3NB C3_B C3_N VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XC3PA C3_A C3_B VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XC3PB C3_B C3_A VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XC3ON1 CODE3 C3_A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC3ON2 CODE3 HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC3OP1 C3_S C3_A VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XC3OP2 CODE3 HOLD C3_S VDD sg13_hv_pmos w=4u l=0.4u ng=1

XC4IN C4_N CODE_D4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC4IP C4_N CODE_D4 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XC4NA C4_A CODE_D4 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XC4NB C4_B C4_N VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XC4PA C4_A C4_B VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XC4PB C4_B C4_A VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XC4ON1 CODE4 C4_A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC4ON2 CODE4 HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC4OP1 C4_S C4_A VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XC4OP2 CODE4 HOLD C4_S VDD sg13_hv_pmos w=4u l=0.4u ng=1

XC5IN C5_N CODE_D5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XC5IP C5_N CODE_D5 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
XC5NA C5_A CODE_D5 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XC5NB C5_B C5_N VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XC5PA C5_A C5_B VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XC5PB C5_B C5_A VDD VDD sg13_hv_pmos w=0.5u l=1u ng=1
XC5ON1 CODE5 C5_A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC5ON2 CODE5 HOLD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XC5OP1 C5_S C5_A VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XC5OP2 CODE5 HOLD C5_S VDD sg13_hv_pmos w=4u l=0.4u ng=1

* down-shifters
* The first stage runs on VDDD with thick-oxide gates, so the VDD-level input never meets a thin gate and
* its PMOS is off with the input high. Two stages keep every output low while VDD is down.
XSGN1 SIGN_M SIGN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1    $ one standard-cell input to drive
XSGP1 SIGN_M SIGN VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1   $ only VDDD of gate drive
XSGN2 SIGN_D SIGN_M VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ thin oxide on VDDD, one standard-cell load
XSGP2 SIGN_D SIGN_M VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1

XRGN1 RANGE_M RANGE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  $ as SIGN's
XRGP1 RANGE_M RANGE VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1
XRGN2 RANGE_D RANGE_M VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XRGP2 RANGE_D RANGE_M VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1

* EN_D = EN and AUTO and VGOOD
XENN1 ENB EN ENS1 VSS sg13_hv_nmos w=1u l=0.45u ng=1        $ logic only, small gates
XENN2 ENS1 AUTO ENS2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XENN3 ENS2 VGOOD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XENP1 ENB EN VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XENP2 ENB AUTO VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XENP3 ENB VGOOD VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1
XENIN ENH ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1      $ small inverter
XENIP ENH ENB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
XENN4 EN_M ENH VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1       $ as SIGN's
XENP4 EN_M ENH VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1
XENN5 EN_D EN_M VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XENP5 EN_D EN_M VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends ocobpf_lvl
