* ocobpf_input: Rf, the input switch and the tuning reference
.subckt ocobpf_input VDD VSS TUNE REF VIN VREF T

* Rf, 40 kohm in six bars of 25.5 squares
* Q = Rf*w0*Cf = 3.5. The bars are the drawn serpentine, so the schematic carries the same heads.
XRF1 A R1 VSS rppd w=2u l=51u
XRF2 R2 R1 VSS rppd w=2u l=51u
XRF3 R2 R3 VSS rppd w=2u l=51u
XRF4 R4 R3 VSS rppd w=2u l=51u
XRF5 R4 R5 VSS rppd w=2u l=51u
XRF6 T R5 VSS rppd w=2u l=51u

* input switch, closed while TUNE is low
* About 230 ohm at 2.7 V, ss_cold, with VIN at mid-supply: about 0.5 % of Rf. Little current flows in
* Rf at f0, so its nonlinearity hardly shows at OUT.
XMIN A TUNEB VIN VSS sg13_hv_nmos w=20u l=0.45u ng=4
XMIP A TUNE VIN VDD sg13_hv_pmos w=40u l=0.4u ng=8

* reference switches, A to the high tap while REF is high and to the low tap while it is low
XMHN A SH HI VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMHP A SHB HI VDD sg13_hv_pmos w=16u l=0.4u ng=4
XMLN A SL LO VSS sg13_hv_nmos w=8u l=0.45u ng=2
XMLP A SLB LO VDD sg13_hv_pmos w=16u l=0.4u ng=4

* divider, VREF +/- VDD/60 at the taps with its middle held at VREF
* The middle is tied to VREF, so the square wave's mean is VREF whatever the bars' spread, and only the
* halves' mismatch flows into the pin. Top and bottom are five Rf bars each, and each tap sits about
* 1.2 kohm from VREF, so the taps' own resistance and the switch's only raise Q a little while tuning.
* The taps sit a little wide, so that Rf's load brings them back: about 1.02 times VDD/60 open and 0.97
* times with T held at VREF. It draws about 35 uA at 2.7 V while TUNE is high and nothing otherwise.
XMDP DT TUNEB VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XRT1 DT D1 VSS rppd w=2u l=51u
XRT2 D2 D1 VSS rppd w=2u l=51u
XRT3 D2 D3 VSS rppd w=2u l=51u
XRT4 D4 D3 VSS rppd w=2u l=51u
XRT5 D4 HI VSS rppd w=2u l=51u
XRMH HI VREF VSS rppd w=2u l=9u
XRML VREF LO VSS rppd w=2u l=9u
XRB5 LO D5 VSS rppd w=2u l=51u
XRB4 D6 D5 VSS rppd w=2u l=51u
XRB3 D6 D7 VSS rppd w=2u l=51u
XRB2 D8 D7 VSS rppd w=2u l=51u
XRB1 D8 DB VSS rppd w=2u l=51u
XMDN DB TUNE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* switch drive
XMT1N TUNEB TUNE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMT1P TUNEB TUNE VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMR1N REFB REF VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMR1P REFB REF VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
* SHB = not(TUNE and REF), SLB = not(TUNE and REFB)
XMH1N SHB TUNE HN VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMH2N HN REF VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMH1P SHB TUNE VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMH2P SHB REF VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMH3N SH SHB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMH3P SH SHB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XML1N SLB TUNE LN VSS sg13_hv_nmos w=2u l=0.45u ng=1
XML2N LN REFB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XML1P SLB TUNE VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XML2P SLB REFB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XML3N SL SLB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XML3P SL SLB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
.ends ocobpf_input
