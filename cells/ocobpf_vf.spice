* ocobpf_vf: class-AB voltage follower, X stage matched to ocobpf_cf
.subckt ocobpf_vf VDD VSS EN VC Y X

* enable inverter
XMI1 ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u          $ minimum, drives the clamps
XMI2 ENB EN VDD VDD sg13_hv_pmos w=2u l=0.4u

* power-down clamps
* The shifter and mirror nodes float between off devices while EN is low, so each is tied to a rail.
XMD1 B ENB VSS VSS sg13_hv_nmos w=1u l=0.45u            $ minimum, leakage only
XMD2 A EN VDD VDD sg13_hv_pmos w=1u l=0.4u
XMD3 S1 EN VDD VDD sg13_hv_pmos w=1u l=0.4u
XMD4 DP EN VDD VDD sg13_hv_pmos w=1u l=0.4u
XMD5 DN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u

* NMOS bias from the Itune copy
XMB1 VCN VC VDD VDD sg13_hv_pmos w=40u l=2u ng=8       $ replica density, Itune/4
XMB2 VCN VCN VSS VSS sg13_hv_nmos w=32u l=2u ng=4      $ W/L 16: sinks stay saturated at 50 uA
XMB3 VCN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u         $ holds the sinks off while disabled

* VCN filter
* The diode's noise reached A through the sinks and was a third of the filter's noise. A 100 kohm,
* 4 pF low-pass at 400 kHz takes it out at both carriers.
XRF1 VCN VCF1 VSS rppd w=1u l=38.5u      $ ten bars of 10 kohm
XRF2 VCF1 VCF2 VSS rppd w=1u l=38.5u
XRF3 VCF2 VCF3 VSS rppd w=1u l=38.5u
XRF4 VCF3 VCF4 VSS rppd w=1u l=38.5u
XRF5 VCF4 VCF5 VSS rppd w=1u l=38.5u
XRF6 VCF5 VCF6 VSS rppd w=1u l=38.5u
XRF7 VCF6 VCF7 VSS rppd w=1u l=38.5u
XRF8 VCF7 VCF8 VSS rppd w=1u l=38.5u
XRF9 VCF8 VCF9 VSS rppd w=1u l=38.5u
XRF10 VCF9 VCNF VSS rppd w=1u l=38.5u
XCF VCNF VSS cap_cmim w=52u l=52u                     $ 4.1 pF

* level shifters, as in ocobpf_cf (Y sees gates only)
XMS2 VSS Y B B sg13_hv_pmos w=24u l=1u ng=4            $ same offset as ocobpf_cf
XMS4 B VC VDD VDD sg13_hv_pmos w=160u l=2u ng=16       $ Ib = Itune
XMS1 VDD B S1 VSS sg13_hv_nmos w=9.6u l=1u ng=4        $ 1.6 XMO4
XMS5 A A S1 S1 sg13_hv_pmos w=48u l=1u ng=8            $ 1.6 XMO3
XMS3 A VCNF VSS VSS sg13_hv_nmos w=128u l=2u ng=16     $ Ib = Itune

* X output pair, the same sizes and currents as in ocobpf_cf so that Rx2 = Rx1
XMO3 DN A X X sg13_hv_pmos w=30u l=1u ng=4             $ Iq about 0.625 Itune
XMO4 DP B X VSS sg13_hv_nmos w=6u l=1u ng=2

* dummy loads
* The output devices drain into copies of the follower's mirror inputs, so both Rx pairs see the same
* drain voltages.
XMP1 DP DP SP1 VDD sg13_hv_pmos w=40u l=0.5u ng=8      $ as XMP1 of ocobpf_cf
XMN1 DN DN SN1 VSS sg13_hv_nmos w=30u l=1u ng=8      $ as XMN1 of ocobpf_cf
XRP1 VDD SP1 VSS rppd w=1u l=18.5u                   $ as XRP1 of ocobpf_cf
XRN1 SN1 VSS VSS rppd w=1u l=5.2u                    $ as XRN1 of ocobpf_cf
.ends ocobpf_vf
