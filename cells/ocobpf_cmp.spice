* ocobpf_cmp: OUT against its own mean, sampled on the rising edge of REF
.subckt ocobpf_cmp VDD VSS ACT VBN PRE REF IN SIGN

* enable and clock inverters
XMAN ACTB ACT VSS VSS sg13_hv_nmos w=1u l=0.45u
XMAP ACTB ACT VDD VDD sg13_hv_pmos w=2u l=0.4u
XMPN PREB PRE VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPP PREB PRE VDD VDD sg13_hv_pmos w=2u l=0.4u
XMRN REFB REF VSS VSS sg13_hv_nmos w=4u l=0.45u      $ strong, so the NMOS switch opens within 0.2 ns of REF
XMRP REFB REF VDD VDD sg13_hv_pmos w=8u l=0.4u

* mean filter, tau = 2 Mohm x 5 pF = 10 us
* The ripple at the strobe is A/(w*tau): 1.9 mV in range 0 and 0.95 mV in range 1 at 150 mV peak.
XRM1 IN M1 VSS rhigh w=0.5u l=84u
XRM2 M2 M1 VSS rhigh w=0.5u l=84u
XRM3 M2 M3 VSS rhigh w=0.5u l=84u
XRM4 M4 M3 VSS rhigh w=0.5u l=84u
XRM5 M4 M5 VSS rhigh w=0.5u l=84u
XRM6 M6 M5 VSS rhigh w=0.5u l=84u
XRM7 M6 M7 VSS rhigh w=0.5u l=84u
XRM8 MEAN M7 VSS rhigh w=0.5u l=84u
XCM MEAN VSS cap_cmim w=58u l=58u                   $ 5 pF

* precharge of the mean while PRE is high
XMQN IN PRE MEAN VSS sg13_hv_nmos w=1u l=0.45u
XMQP IN PREB MEAN VDD sg13_hv_pmos w=1u l=0.4u

* track and hold of IN
* The holding capacitance is the first stage's gate. The mean goes to the other gate directly:
* a switch there pumped the switching charge into the mean node and moved it by 2 mV.
XMSN1 IN REFB HI VSS sg13_hv_nmos w=2u l=0.45u     $ small, since its charge lands on one gate only
XMSP1 IN REF HI VDD sg13_hv_pmos w=4u l=0.4u       $ twice the NMOS, so their charges roughly cancel

* bias, 5 uA from VBN mirrored into the PMOS tails
XMB1 NB VBN VSS VSS sg13_hv_nmos w=5u l=2u         $ one 5 uA unit
XMB2 BP ACT NB VSS sg13_hv_nmos w=2u l=0.45u       $ breaks the unit while ACT is low
XMB3 BP BP VDD VDD sg13_hv_pmos w=10u l=2u ng=2    $ 5 uA diode
XMB4 BP ACT VDD VDD sg13_hv_pmos w=1u l=0.4u       $ holds every tail off while ACT is low

* first stage, 10 uA
XMT1 S1 BP VDD VDD sg13_hv_pmos w=20u l=2u ng=4    $ 2 x the diode
XM1 D1A HI S1 S1 sg13_hv_pmos w=80u l=2u ng=8      $ 160 um2 each for 0.5 mV sigma, W/L 40 for weak inversion
XM2 D1B MEAN S1 S1 sg13_hv_pmos w=80u l=2u ng=8
XR1A D1A VSS VSS rhigh w=2u l=140u                  $ about 100 kohm, gain near 15, wide for matching
XR1B D1B VSS VSS rhigh w=2u l=140u

* second stage, 5 uA
XMT2 S2 BP VDD VDD sg13_hv_pmos w=10u l=2u ng=2    $ 1 x the diode
XM3 D2A D1A S2 S2 sg13_hv_pmos w=24u l=1u ng=4       $ W/L 24, near weak inversion at 2.5 uA
XM4 D2B D1B S2 S2 sg13_hv_pmos w=24u l=1u ng=4
XR2A D2A VSS VSS rhigh w=1u l=140u                  $ about 200 kohm, output near 0.5 V for the latch's PMOS pair
XR2B D2B VSS VSS rhigh w=1u l=140u

* strobe, REF delayed by about 30 ns so that the stages settle on the held inputs
XMDN1 DA REF VSS VSS sg13_hv_nmos w=1u l=0.45u
XMDP1 DA REF VDD VDD sg13_hv_pmos w=2u l=0.4u
XRD DA DR VSS rhigh w=0.5u l=120u                   $ about 360 kohm
XCD DR VSS cap_cmim w=8u l=8u                       $ 96 fF
XMDN2 DB DR VSS VSS sg13_hv_nmos w=0.5u l=4u         $ long, so the slow ramp on DR draws little crowbar current
XMDP2 DB DR VDD VDD sg13_hv_pmos w=1u l=4u
* STBB = not (REF and delayed REF and ACT)
XMGN1 STBB REF G1 VSS sg13_hv_nmos w=2u l=0.45u
XMGN2 G1 DB G2 VSS sg13_hv_nmos w=2u l=0.45u
XMGN3 G2 ACT VSS VSS sg13_hv_nmos w=2u l=0.45u
XMGP1 STBB REF VDD VDD sg13_hv_pmos w=2u l=0.4u
XMGP2 STBB DB VDD VDD sg13_hv_pmos w=2u l=0.4u
XMGP3 STBB ACT VDD VDD sg13_hv_pmos w=2u l=0.4u

* regenerative latch, PMOS inputs, both outputs reset low
XML0 LT STBB VDD VDD sg13_hv_pmos w=4u l=0.4u
XML1 LP D2A LT VDD sg13_hv_pmos w=4u l=1u           $ 1 um for a latch offset under the stages' gain
XML2 LQ D2B LT VDD sg13_hv_pmos w=4u l=1u
XML3 OA OB LP VDD sg13_hv_pmos w=2u l=0.4u
XML4 OB OA LQ VDD sg13_hv_pmos w=2u l=0.4u
XML5 OA OB VSS VSS sg13_hv_nmos w=1u l=0.45u
XML6 OB OA VSS VSS sg13_hv_nmos w=1u l=0.45u
XML7 OA STBB VSS VSS sg13_hv_nmos w=1u l=0.45u
XML8 OB STBB VSS VSS sg13_hv_nmos w=1u l=0.45u
XML9 LP STBB VSS VSS sg13_hv_nmos w=1u l=0.45u
XML10 LQ STBB VSS VSS sg13_hv_nmos w=1u l=0.45u

* set-reset latch, OB sets and OA or ACT low resets
* SIGN = nor(OA, ACTB, SB) and SB = nor(OB, SIGN)
XMSA1 SIGN OA VSS VSS sg13_hv_nmos w=1u l=0.45u
XMSA2 SIGN ACTB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMSA3 SIGN SB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMSA4 SA1 OA VDD VDD sg13_hv_pmos w=3u l=0.4u
XMSA5 SA2 ACTB SA1 VDD sg13_hv_pmos w=3u l=0.4u
XMSA6 SIGN SB SA2 VDD sg13_hv_pmos w=3u l=0.4u
XMSB1 SB OB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMSB2 SB SIGN VSS VSS sg13_hv_nmos w=1u l=0.45u
XMSB3 SB1 OB VDD VDD sg13_hv_pmos w=2u l=0.4u
XMSB4 SB SIGN SB1 VDD sg13_hv_pmos w=2u l=0.4u
.ends ocobpf_cmp
