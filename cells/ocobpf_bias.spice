* ocobpf bias: beta multiplier with start-up, Itune replica and cascode biases
.subckt ocobpf_bias VDD VSS EN ITUNE VREF VC VBN VBP VCASP VCASN

* enable inverter
XMEI ENB EN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1      $ logic only, no static current
XMEP ENB EN VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1

* beta multiplier core, 10 uA a branch at tt
XMN1 NG NG VSS VSS sg13_hv_nmos w=10u l=2u ng=2        $ same unit as the VBN diode
XMN2 PG NG NS VSS sg13_hv_nmos w=40u l=2u ng=8         $ K = 4
XR1 NS VSS VSS rppd w=2u l=83u                          $ about 10 kohm, sets 10 uA at tt
XMP1 PG PG VDD VDD sg13_hv_pmos w=20u l=2u ng=4        $ same unit as the VBP diode
XMP2 NG PG VDD VDD sg13_hv_pmos w=20u l=2u ng=4

* start-up
* SU is pulled up weakly while EN is high and pulled down by NG once the core
* conducts. XMS3 then lets go of PG, so the running loop carries no start-up
* current (SU sits near 30 mV).
XMS1 SU ENB VDD VDD sg13_hv_pmos w=0.5u l=40u ng=1     $ weak pull-up, about 1 uA
XMS2 SU NG VSS VSS sg13_hv_nmos w=2u l=1u ng=1         $ outruns XMS1 with NG at Vgs
XMS3 PG SU VSS VSS sg13_hv_nmos w=1u l=1u ng=1         $ kicks PG down
XMS4 SU ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1      $ holds SU low in power-down

* VBN output
XMP3 VBN PG VDD VDD sg13_hv_pmos w=20u l=2u ng=4       $ copy of XMP1
XMN3 VBN VBN VSS VSS sg13_hv_nmos w=10u l=2u ng=2      $ consumers: l=2u w=k*5u ng=k gives k*5 uA

* VBP output
XMN4 VBP NG VSS VSS sg13_hv_nmos w=10u l=2u ng=2       $ copy of XMN1
XMP4 VBP VBP VDD VDD sg13_hv_pmos w=20u l=2u ng=4      $ consumers: l=2u w=k*5u ng=k gives k*2.5 uA

* cascode biases from an Itune copy
* Each bias is a Sooch stack at the density of the mirrors it serves, so the mirror mains keep about
* their own Vdsat plus a margin wherever Itune, process and temperature put them.
XMCN1 VCASN VC CNS VDD sg13_hv_pmos w=20u l=2u ng=4        $ Itune/8 at the low end of the span
XRCN1 VDD CNS VSS rppd w=1u l=38u                          $ about 10 kohm, holds the copy back at high Itune
XMCN2 VCASN VCASN CN VSS sg13_hv_nmos w=12u l=1u ng=2     $ XMN1C density
XMCN3 CN VCASN CNR VSS sg13_hv_nmos w=1u l=2.7u ng=1       $ XMN1 density over 13, sets the mains' Vds
XRCN3 CNR VSS VSS rppd w=1u l=26u                          $ XRN1 scaled to the stack's current
XMCP1 CPN VC CPS VDD sg13_hv_pmos w=20u l=2u ng=4          $ Itune/8 at the low end of the span
XRCP1 VDD CPS VSS rppd w=1u l=38u                          $ as XRCN1
XMCP2 CPN CPN VSS VSS sg13_hv_nmos w=4u l=2u ng=1
XMCP3 VCASP CPN VSS VSS sg13_hv_nmos w=4u l=2u ng=1       $ copy of XMCP2
XMCP4 VCASP VCASP CP VDD sg13_hv_pmos w=24u l=1u ng=4     $ XMP1C density
XMCP5 CP VCASP CPR VDD sg13_hv_pmos w=1u l=1.2u ng=1       $ XMP1 density over 19, sets the mains' Vds
XRCP5 VDD CPR VSS rppd w=1u l=92u                          $ XRP1 scaled to the stack's current

* Itune replica
XMSW ITUNE ENB VC VDD sg13_hv_pmos w=20u l=0.5u ng=4   $ drops 30 mV (tt) to 90 mV (ss_cold) at 50 uA
XMR VC VC VDD VDD sg13_hv_pmos w=160u l=2u ng=32   $ W/L 80 keeps the copies out of triode at 50 uA

* power-down clamps
XMD1 NG ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMD2 PG EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMD3 VBN ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMD4 VCASN ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMD5 VBP EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMD6 VCASP EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMD7 VC EN VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
.ends
