* ocobpf_cf: dual-output current follower, class-AB X stage, Z+ 1:1 and Z- 2:1
.subckt ocobpf_cf VDD VSS EN VC VREF VCASP VCASN X ZP ZN

* enable inverter
XMI1 ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u          $ minimum, drives the clamps
XMI2 ENB EN VDD VDD sg13_hv_pmos w=2u l=0.4u

* power-down clamps
* The shifter and mirror nodes float between off devices while EN is low, so each is tied to a rail.
XMD1 B ENB VSS VSS sg13_hv_nmos w=1u l=0.45u            $ minimum, leakage only
XMD2 A ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMD3 S1 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMD4 DP ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMD5 PI ENB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMD6 NI EN VDD VDD sg13_hv_pmos w=1u l=0.4u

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

* level shifters
* XMS1 takes its gate from B, so its source sits near X and its body effect matches XMO4. The
* PMOS diode XMS5 then drops to A. With body effect equal on both NMOS, the idle current no longer
* follows VDD.
XMS2 VSS VREF B B sg13_hv_pmos w=24u l=1u ng=4         $ sets the X offset near -0.25 V, room for XMS4
XMS4 B VC VDD VDD sg13_hv_pmos w=160u l=2u ng=16       $ replica density, Ib = Itune
XMS1 VDD B S1 VSS sg13_hv_nmos w=9.6u l=1u ng=4        $ 1.6 XMO4, Iq = 0.625 Ib
XMS5 A A S1 S1 sg13_hv_pmos w=48u l=1u ng=8            $ 1.6 XMO3
XMS3 A VCNF VSS VSS sg13_hv_nmos w=128u l=2u ng=16     $ four times XMB2, Ib = Itune

* X output pair, Rx = 1/(gmn + gmp)
* The PMOS is five times the NMOS so that both halves have equal K with the NMOS body effect
* counted, which cancels the second harmonic.
XMO3 DN A X X sg13_hv_pmos w=30u l=1u ng=4             $ Iq about 0.625 Itune
XMO4 DP B X VSS sg13_hv_nmos w=6u l=1u ng=2            $ overdrive near 0.3 V at tt, 3 um fingers (1.5 um ones lost 10 dB of THD)

* top mirror, input from XMO4
XMP1 DP1 DP SP1 VDD sg13_hv_pmos w=40u l=0.5u ng=8     $ short L keeps the Z+ lag low
XRP1 VDD SP1 VSS rppd w=1u l=18.5u                    $ 4.9 kohm, gm*R near 1 at ff_cold
XMP1C DP VCASP DP1 VDD sg13_hv_pmos w=120u l=1u ng=24   $ wide for a small Vdsat at 125 C and 2.7 V
XMP2 DP2 DP SP2 VDD sg13_hv_pmos w=40u l=0.5u ng=8     $ Z+ source, 1:1
XRP2 VDD SP2 VSS rppd w=1u l=18.5u
XMP2C ZP VCASP DP2 VDD sg13_hv_pmos w=120u l=1u ng=24
XMP3 DP3 DP SP3 VDD sg13_hv_pmos w=40u l=0.5u ng=8     $ In copy to the Z- sink
XRP3 VDD SP3 VSS rppd w=1u l=18.5u
XMP3C NI VCASP DP3 VDD sg13_hv_pmos w=120u l=1u ng=24

* bottom mirror, input from XMO3
XMN1 DN1 DN SN1 VSS sg13_hv_nmos w=30u l=1u ng=8     $ 4x the area of 15u/0.5u, which gave half of sigma(Rs) at ff_cold
XRN1 SN1 VSS VSS rppd w=1u l=5.2u                     $ 1.4 kohm, all the DN node can spare at 2.7 V
XMN1C DN VCASN DN1 VSS sg13_hv_nmos w=60u l=1u ng=12    $ wide for a small Vdsat at 125 C and 2.7 V
XMN2 DN2 DN SN2 VSS sg13_hv_nmos w=30u l=1u ng=8     $ Z+ sink, 1:1
XRN2 SN2 VSS VSS rppd w=1u l=5.2u
XMN2C ZP VCASN DN2 VSS sg13_hv_nmos w=60u l=1u ng=12
XMN3 DN3 DN SN3 VSS sg13_hv_nmos w=30u l=1u ng=8     $ Ip copy to the Z- source
XRN3 SN3 VSS VSS rppd w=1u l=5.2u
XMN3C PI VCASN DN3 VSS sg13_hv_nmos w=60u l=1u ng=12

* Z- sink, 2 In, from two repeated units
XMQ1 NI1 NI SQ1 VSS sg13_hv_nmos w=30u l=1u ng=6       $ 1 um for the 2:1 match
XRQ1 SQ1 VSS VSS rppd w=1u l=5.2u                     $ as XRN1, whose cascodes share VCASN
XMQ1C NI VCASN NI1 VSS sg13_hv_nmos w=60u l=1u ng=12
XMQ2 NQ2 NI SQ2 VSS sg13_hv_nmos w=30u l=1u ng=6
XRQ2 SQ2 VSS VSS rppd w=1u l=5.2u
XMQ2C ZN VCASN NQ2 VSS sg13_hv_nmos w=60u l=1u ng=12
XMQ3 NQ3 NI SQ3 VSS sg13_hv_nmos w=30u l=1u ng=6
XRQ3 SQ3 VSS VSS rppd w=1u l=5.2u
XMQ3C ZN VCASN NQ3 VSS sg13_hv_nmos w=60u l=1u ng=12

* Z- source, 2 Ip, from two repeated units
XMR1 PI1 PI SR1 VDD sg13_hv_pmos w=80u l=1u ng=16      $ 1 um for the 2:1 match
XRR1 VDD SR1 VSS rppd w=1u l=18.5u                    $ 4.9 kohm, gm*R near 1 at ff_cold
XMR1C PI VCASP PI1 VDD sg13_hv_pmos w=160u l=1u ng=32
XMR2 PR2 PI SR2 VDD sg13_hv_pmos w=80u l=1u ng=16
XRR2 VDD SR2 VSS rppd w=1u l=18.5u
XMR2C ZN VCASP PR2 VDD sg13_hv_pmos w=160u l=1u ng=32
XMR3 PR3 PI SR3 VDD sg13_hv_pmos w=80u l=1u ng=16
XRR3 VDD SR3 VSS rppd w=1u l=18.5u
XMR3C ZN VCASP PR3 VDD sg13_hv_pmos w=160u l=1u ng=32
.ends ocobpf_cf
