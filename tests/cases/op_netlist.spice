* small netlist for the op bench's device walk
.subckt ocobpf_cf VDD VSS EN DP DN
XMI1 ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMP1 DP1 DP VDD VDD sg13_hv_pmos w=40u l=0.5u ng=8   $ kept
XMB3 VCN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMN1 DN DN VSS
+ VSS sg13_hv_nmos w=15u l=0.5u ng=4
.ends ocobpf_cf
.subckt ocobpf_core VDD VSS EN T P
XCF VDD VSS EN P T ocobpf_cf
X5 VSS VSS VSS VSS sg13_hv_nmos w=3.75u l=0.5u
X6 T xcf_enb VREF VSS sg13_hv_nmos w=2u l=0.45u
X7 P xcf_b T VSS sg13_hv_nmos w=1.5u l=1u
XR1 T P VSS rppd w=2u l=10u
.ends ocobpf_core
