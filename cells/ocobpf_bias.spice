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

* VCASN output
* VCASN sits one reference Vgs plus an IR drop above VSS. The drop follows
* the core's I*R, which moves least over the corners (about +/-80 mV here).
XMP5 VCASN PG VDD VDD sg13_hv_pmos w=20u l=2u ng=4     $ copy of XMP1
XR2 VCASN CN VSS rppd w=1u l=153u                       $ about 35 kohm, 0.35 V at 10 uA
XMN5 CN CN VSS VSS sg13_hv_nmos w=10u l=1u ng=2        $ same as the cascode it biases

* VCASP output
XMN6 VCASP NG VSS VSS sg13_hv_nmos w=10u l=2u ng=2     $ copy of XMN1
XR3 CP VCASP VSS rppd w=1u l=115u                       $ about 27 kohm, 0.27 V at 10 uA: the input cascodes stay saturated at 125 C
XMP6 CP CP VDD VDD sg13_hv_pmos w=10u l=1u ng=2        $ same as the cascode it biases

* Itune replica
XMSW ITUNE ENB VC VDD sg13_hv_pmos w=20u l=0.5u ng=4   $ drops 30 mV (tt) to 90 mV (ss_cold) at 50 uA
XMR VC VC VDD VDD sg13_hv_pmos w=160u l=2u ng=32      ; W/L 80 keeps the copies out of triode at 50 uA

* power-down clamps
XMD1 NG ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMD2 PG EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMD3 VBN ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMD4 VCASN ENB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMD5 VBP EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMD6 VCASP EN VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMD7 VC EN VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
.ends
