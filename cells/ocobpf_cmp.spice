* ocobpf_cmp: OUT against its own mean, continuous preamplifier and a latch strobed by REF
.subckt ocobpf_cmp VDD VSS ACT VBN PRE REF IN SIGN

* precharge inverter
XMPN PREB PRE VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPP PREB PRE VDD VDD sg13_hv_pmos w=2u l=0.4u

* mean filter, tau = 2 Mohm x 5 pF = 10 us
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

* power-down clamps
* With the tail off, the pair's common source (also its well) and its drains were held only by leakage,
* and the filter's operating point failed on them while AUTO was low. These hold them at VSS.
XMAN ACTB ACT VSS VSS sg13_hv_nmos w=1u l=0.45u
XMAP ACTB ACT VDD VDD sg13_hv_pmos w=2u l=0.4u
XMZS S ACTB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMZA PA ACTB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMZB PB ACTB VSS VSS sg13_hv_nmos w=1u l=0.45u

* bias, half a VBN unit mirrored into the PMOS tail
XMB1 NB VBN VSS VSS sg13_hv_nmos w=2.5u l=2u       $ half a unit, 2.5 uA, so the preamplifier gets the rest of 20 uA
XMB2 BP ACT NB VSS sg13_hv_nmos w=2u l=0.45u       $ breaks the unit while ACT is low
XMB3 BP BP VDD VDD sg13_hv_pmos w=5u l=2u          $ 2.5 uA diode
XMB4 BP ACT VDD VDD sg13_hv_pmos w=1u l=0.4u       $ holds the tail off while ACT is low

* preamplifier, 17.5 uA
* The cascodes keep the latch's kick on DA and DB off the input pair's gates. Without them the kick
* reached IN and the mean through different impedances and gave 1.3 mV of systematic offset.
XMT S BP VDD VDD sg13_hv_pmos w=35u l=2u ng=7      $ 7 x the diode
XM1 PA IN S S sg13_hv_pmos w=160u l=2u ng=16       $ 320 um2 each for 0.36 mV sigma, long to keep PA's drain area small
XM2 PB MEAN S S sg13_hv_pmos w=160u l=2u ng=16
XMC1 DA VSS PA PA sg13_hv_pmos w=10u l=0.5u ng=2   $ gate at VSS, so PA sits a Vsg above ground with room for the pair
XMC2 DB VSS PB PB sg13_hv_pmos w=10u l=0.5u ng=2
XRA DA VSS VSS rppd w=1u l=220u                    $ 58 kohm, gain near 9
XRB DB VSS VSS rppd w=1u l=220u

* strobe, STBB = not (REF and ACT), late by two slow inverters
* The preamplifier's delay makes the comparator read IN ahead of REF's edge, and that lead raises the
* lock. The inverters hold the strobe back by about 3 ns, which centres the lock's window.
* The delay was first taken from 8 um gates on STBN. On each edge of STBN their channel charge went into
* STBD, which swung to VDD + 1.9 V and to -2.3 V, forward-biased the drains and stopped ngspice with
* "timestep too small" at edges of REF. The gates are now 2 um long, and STBD carries a MOS capacitor.
XMGN1 STBN REF G1 VSS sg13_hv_nmos w=2u l=0.45u
XMGN2 G1 ACT VSS VSS sg13_hv_nmos w=2u l=0.45u
XMGP1 STBN REF VDD VDD sg13_hv_pmos w=2u l=0.4u
XMGP2 STBN ACT VDD VDD sg13_hv_pmos w=2u l=0.4u
XMDN1 STBD STBN VSS VSS sg13_hv_nmos w=1u l=2u        $ 2 um, a quarter of the channel charge of 8 um
XMDP1 STBD STBN VDD VDD sg13_hv_pmos w=2u l=2u
XMCD VSS STBD VSS VSS sg13_hv_nmos w=9u l=3u ng=3    $ sets the delay with the drawn wiring, and holds STBD within 0.3 V of the rails
XMDN2 STBB STBD VSS VSS sg13_hv_nmos w=2u l=0.45u     $ sharp edge into the latch
XMDP2 STBB STBD VDD VDD sg13_hv_pmos w=4u l=0.4u

* regenerative latch, PMOS inputs, both outputs reset low
* DA falls when IN rises, so DA drives the side whose output sets SIGN.
XML0 LT STBB VDD VDD sg13_hv_pmos w=2u l=2u        $ long, so the tail current stays near 50 uA and the inputs near weak inversion
XML1 LP DB LT VDD sg13_hv_pmos w=16u l=1u ng=2     $ 16 um2 for a latch offset under the preamplifier's gain
XML2 LQ DA LT VDD sg13_hv_pmos w=16u l=1u ng=2
XML3 OA OB LP VDD sg13_hv_pmos w=16u l=1u ng=2     $ 16 um2, since the cross-coupled pairs set most of the latch's own offset
XML4 OB OA LQ VDD sg13_hv_pmos w=16u l=1u ng=2
XML5 OA OB VSS VSS sg13_hv_nmos w=8u l=2u ng=2
XML6 OB OA VSS VSS sg13_hv_nmos w=8u l=2u ng=2
XML7 OA STBB VSS VSS sg13_hv_nmos w=1u l=0.45u
XML8 OB STBB VSS VSS sg13_hv_nmos w=1u l=0.45u
XML9 LP STBB VSS VSS sg13_hv_nmos w=1u l=0.45u
XML10 LQ STBB VSS VSS sg13_hv_nmos w=1u l=0.45u

* equal output buffers, so the set-reset latch loads both sides alike
XMIA1 OAN OA VSS VSS sg13_hv_nmos w=1u l=0.45u
XMIA2 OAN OA VDD VDD sg13_hv_pmos w=2u l=0.4u
XMIB1 OBN OB VSS VSS sg13_hv_nmos w=1u l=0.45u
XMIB2 OBN OB VDD VDD sg13_hv_pmos w=2u l=0.4u

* set-reset latch, OB sets, OA or ACT low resets
* SIGN = nand(OBN, SB) and SB = nand(OAN, ACT, SIGN)
XMSA1 SIGN OBN SA1 VSS sg13_hv_nmos w=2u l=0.45u
XMSA2 SA1 SB VSS VSS sg13_hv_nmos w=2u l=0.45u
XMSA3 SIGN OBN VDD VDD sg13_hv_pmos w=2u l=0.4u
XMSA4 SIGN SB VDD VDD sg13_hv_pmos w=2u l=0.4u
XMSB1 SB OAN SB1 VSS sg13_hv_nmos w=3u l=0.45u
XMSB2 SB1 ACT SB2 VSS sg13_hv_nmos w=3u l=0.45u
XMSB3 SB2 SIGN VSS VSS sg13_hv_nmos w=3u l=0.45u
XMSB4 SB OAN VDD VDD sg13_hv_pmos w=2u l=0.4u
XMSB5 SB ACT VDD VDD sg13_hv_pmos w=2u l=0.4u
XMSB6 SB SIGN VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends ocobpf_cmp
