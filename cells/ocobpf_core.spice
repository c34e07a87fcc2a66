* ocobpf_core: grounded active inductor, ocobpf_cf and ocobpf_vf around node P
.subckt ocobpf_core VDD VSS EN VC VREF VCASP VCASN T P

* gyrator: Zin(T) = s*C*Rx1*Rx2 with C on P
XCF VDD VSS EN VC VREF VCASP VCASN P T P ocobpf_cf
XVF VDD VSS EN VC T P ocobpf_vf

* hold T and P at VREF while disabled
* The gyrator has a dead state with P at a rail, so both nodes start from VREF when EN rises.
XMI1 ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u          $ minimum, drives four gates
XMI2 ENB EN VDD VDD sg13_hv_pmos w=2u l=0.4u
XMHT1 T ENB VREF VSS sg13_hv_nmos w=2u l=0.45u         $ a few kohm, small off load on T
XMHT2 T EN VREF VDD sg13_hv_pmos w=4u l=0.4u
XMHP1 P ENB VREF VSS sg13_hv_nmos w=2u l=0.45u         $ settles P within 1 us of power-down
XMHP2 P EN VREF VDD sg13_hv_pmos w=4u l=0.4u
.ends ocobpf_core
