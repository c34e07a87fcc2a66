* ocobpf_buf: two-stage Miller buffer for the ADC input
* FB is the inverting input. The top level ties it to OUT, and buf_pm opens it for AC.
.subckt ocobpf_buf VDD VSS EN VBN IN OUT FB

* enable inverter
XMI1 ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMI2 ENB EN VDD VDD sg13_hv_pmos w=2u l=0.4u

* power-down
XMSW VBN EN NB VSS sg13_hv_nmos w=2u l=0.45u   $ opens NB from VBN, gate charge only
XMD1 NB ENB VSS VSS sg13_hv_nmos w=1u l=0.45u   $ stops every bias copy
XMD2 N1 EN VDD VDD sg13_hv_pmos w=1u l=0.4u   $ holds XM6 off
XMD3 OUT ENB VSS VSS sg13_hv_nmos w=1u l=0.45u   $ OUT would float between two off devices into the ADC's capacitor

* first stage
XMT TAIL NB VSS VSS sg13_hv_nmos w=50u l=2u ng=10   $ 10 x 5 uA
XM1 N1 IN TAIL VSS sg13_hv_nmos w=40u l=1u ng=8   $ wide for gm/Id, UGB >= 25 MHz at 7 uA bias
XM2 ND FB TAIL VSS sg13_hv_nmos w=40u l=1u ng=8
XM3 ND ND VDD VDD sg13_hv_pmos w=12.5u l=0.5u ng=2   $ short L keeps the mirror pole near 300 MHz
XM4 N1 ND VDD VDD sg13_hv_pmos w=12.5u l=0.5u ng=2

* output sink bias
* The sink gets a diode of its own, so its wide gate stays off VBN.
XMB1 PB NB VSS VSS sg13_hv_nmos w=10u l=2u ng=2   $ 2 x 5 uA
XMB2 PB PB VDD VDD sg13_hv_pmos w=10u l=1u ng=2
XMB3 NS PB VDD VDD sg13_hv_pmos w=10u l=1u ng=2
XMB4 NS NS VSS VSS sg13_hv_nmos w=5u l=1u   $ 1/40 of XM5

* output stage
XM5 OUT NS VSS VSS sg13_hv_nmos w=200u l=1u ng=40   $ 400 uA, gm of XM6 near 3 mS into 5 pF
XM6 OUT N1 VDD VDD sg13_hv_pmos w=200u l=0.5u ng=40   $ 16 x XM4, carries the sink current at balance

* Miller compensation
XRZ N1 NZ VSS rppd w=2u l=20u   $ 2.6 kohm, left-half-plane zero near the output pole
XCC NZ OUT cap_cmim w=22u l=22u   $ 0.73 pF, UGB = gm(XM1)/Cc
.ends
