* ocobpf dac: exponential Itune sink, a product of switched mirror ratios
.subckt ocobpf_dac VDD VSS ACT VBN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 ITUNE

* Each code bit multiplies the current by its own ratio, so the law is exponential: 8/7 for bit 2,
* 30/23 for bit 3, 17/10 for bit 4 and 26/9 for bit 5, while bits 0 and 1 add 1 and 2 units to 29
* output units. The steps come out between 3.2 and 3.6 % over a span of 8.1 times.
* Chain: VBN copies (bit 2) into a PMOS mirror (bit 5 on its diode, bit 4 on its outputs) into a
* cascoded NMOS mirror (bit 3 on its diode, bits 0 and 1 on its outputs) that sinks ITUNE.
* Switched fingers are switched at the gate, tied to the mirror's gate or clamped off, so no switch
* carries mirrored current and the output keeps the whole headroom. The diode and the outputs of a
* mirror are built of the same finger. With a longer L in the diodes the gain grew with the current,
* and the law ran about 6 % steeper than its ratios.

* control inverters
XMIAN ACTB ACT VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMIAP ACTB ACT VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI0N C0B CODE0 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMI0P C0B CODE0 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI1N C1B CODE1 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMI1P C1B CODE1 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI3N C3B CODE3 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMI3P C3B CODE3 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI4N C4B CODE4 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMI4P C4B CODE4 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMI5N C5B CODE5 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMI5P C5B CODE5 VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1

* VBN copies, bit 2
* The gates stay on VBN and the switches sit in the drains, so that ACT and CODE2 never kick the
* shared bias line with switched gate charge.
XMA1 DA VBN VSS VSS sg13_hv_nmos w=2u l=17.2u ng=1          $ about 0.21 uA each at tt; long L for the match
XMA2 DA VBN VSS VSS sg13_hv_nmos w=2u l=17.2u ng=1
XMA3 DA VBN VSS VSS sg13_hv_nmos w=2u l=17.2u ng=1
XMA4 DA VBN VSS VSS sg13_hv_nmos w=2u l=17.2u ng=1
XMA5 DA VBN VSS VSS sg13_hv_nmos w=2u l=17.2u ng=1
XMA6 DA VBN VSS VSS sg13_hv_nmos w=2u l=17.2u ng=1
XMA7 DA VBN VSS VSS sg13_hv_nmos w=2u l=17.2u ng=1
XMA8 DA2 VBN VSS VSS sg13_hv_nmos w=2u l=17.2u ng=1          $ the eighth unit, 8/7
XMSA2 DA CODE2 DA2 VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMSA VGB ACT DA VSS sg13_hv_nmos w=1u l=0.5u ng=1           $ cuts the chain's current while ACT is low

* PMOS mirror, bit 5 on the diode
XMBD1 VGB VGB VDD VDD sg13_hv_pmos w=2u l=16u ng=1          $ 9 of 26 diode units stay on
XMBD2 VGB VGB VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBD3 VGB VGB VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBD4 VGB VGB VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBD5 VGB VGB VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBD6 VGB VGB VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBD7 VGB VGB VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBD8 VGB VGB VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBD9 VGB VGB VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBE1 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1         $ 17 units off with CODE5 high, 26/9
XMBE2 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBE3 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBE4 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBE5 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBE6 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBE7 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBE8 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBE9 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBE10 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBE11 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBE12 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBE13 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBE14 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBE15 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBE16 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMBE17 VGB VGB5 VDD VDD sg13_hv_pmos w=2u l=16u ng=1
XMSB5 VGB5 CODE5 VGB VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMUB5 VGB5 C5B VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMUB VGB ACT VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1          $ holds the mirror off while ACT is low

* PMOS mirror, bit 4 on the outputs
XMBO1 VCC VGB VDD VDD sg13_hv_pmos w=4u l=16u ng=2          $ two diode fingers each, gain 0.77 at code 0
XMBO2 VCC VGB VDD VDD sg13_hv_pmos w=4u l=16u ng=2
XMBO3 VCC VGB VDD VDD sg13_hv_pmos w=4u l=16u ng=2
XMBO4 VCC VGB VDD VDD sg13_hv_pmos w=4u l=16u ng=2
XMBO5 VCC VGB VDD VDD sg13_hv_pmos w=4u l=16u ng=2
XMBO6 VCC VGB VDD VDD sg13_hv_pmos w=4u l=16u ng=2
XMBO7 VCC VGB VDD VDD sg13_hv_pmos w=4u l=16u ng=2
XMBO8 VCC VGB VDD VDD sg13_hv_pmos w=4u l=16u ng=2
XMBO9 VCC VGB VDD VDD sg13_hv_pmos w=4u l=16u ng=2
XMBO10 VCC VGB VDD VDD sg13_hv_pmos w=4u l=16u ng=2
XMBP1 VCC VGB4 VDD VDD sg13_hv_pmos w=4u l=16u ng=2         $ 7 more with CODE4 high, 17/10
XMBP2 VCC VGB4 VDD VDD sg13_hv_pmos w=4u l=16u ng=2
XMBP3 VCC VGB4 VDD VDD sg13_hv_pmos w=4u l=16u ng=2
XMBP4 VCC VGB4 VDD VDD sg13_hv_pmos w=4u l=16u ng=2
XMBP5 VCC VGB4 VDD VDD sg13_hv_pmos w=4u l=16u ng=2
XMBP6 VCC VGB4 VDD VDD sg13_hv_pmos w=4u l=16u ng=2
XMBP7 VCC VGB4 VDD VDD sg13_hv_pmos w=4u l=16u ng=2
XMSB4 VGB4 C4B VGB VDD sg13_hv_pmos w=1u l=0.5u ng=1
XMUB4 VGB4 CODE4 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1

* cascoded NMOS mirror, bit 3 on the diode
XMCCD VCC VCC VGC VSS sg13_hv_nmos w=2u l=2u ng=1           $ cascode diode, XMCCO near its density
XMCD1 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1           $ 23 of 30 diode units stay on
XMCD2 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD3 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD4 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD5 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD6 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD7 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD8 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD9 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD10 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD11 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD12 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD13 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD14 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD15 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD16 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD17 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD18 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD19 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD20 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD21 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD22 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCD23 VGC VGC VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCE1 VGC VGC3 VSS VSS sg13_hv_nmos w=2u l=4u ng=1          $ 7 units off with CODE3 high, 30/23
XMCE2 VGC VGC3 VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCE3 VGC VGC3 VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCE4 VGC VGC3 VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCE5 VGC VGC3 VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCE6 VGC VGC3 VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMCE7 VGC VGC3 VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMSC3 VGC3 C3B VGC VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMDC3 VGC3 CODE3 VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMDC VGC ACTB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1         $ off means leakage only on ITUNE
XMDCC VCC ACTB VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1

* outputs, bits 0 and 1
XMCO1 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7           $ seven diode fingers a unit, gain 6.8 at code 0
XMCO2 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO3 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO4 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO5 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO6 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO7 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO8 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO9 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO10 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO11 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO12 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO13 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO14 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO15 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO16 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO17 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO18 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO19 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO20 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO21 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO22 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO23 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO24 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO25 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO26 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO27 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO28 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCO29 VX VGC VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMCP1 VX VGC0 VSS VSS sg13_hv_nmos w=14u l=4u ng=7         $ one unit with CODE0
XMCQ1 VX VGC1 VSS VSS sg13_hv_nmos w=14u l=4u ng=7         $ two units with CODE1
XMCQ2 VX VGC1 VSS VSS sg13_hv_nmos w=14u l=4u ng=7
XMSC0 VGC0 CODE0 VGC VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMDC0 VGC0 C0B VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMSC1 VGC1 CODE1 VGC VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMDC1 VGC1 C1B VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XMCCO ITUNE VCC VX VSS sg13_hv_nmos w=16u l=2u ng=4         $ output cascode, holds VX near VGC
.ends ocobpf_dac
