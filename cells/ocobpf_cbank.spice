* ocobpf capacitor banks, C on P and Cf on T, upper halves switched by RANGE

.subckt ocobpf_cbank VDD VSS RANGE VREF VC T P

* range drive
XMIN range_n RANGE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ small load on RANGE
XMIP range_n RANGE VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMBN range_buf range_n VSS VSS sg13_hv_nmos w=6u l=0.45u ng=1   $ drives the wide PMOS gates, about 0.4 pF
XMBP range_buf range_n VDD VDD sg13_hv_pmos w=12u l=0.4u ng=2

* C bank switch, closed in range 0
XMCN P range_n p_switched VSS sg13_hv_nmos w=160u l=0.45u ng=16   $ Ron 51 ohm worst (ss_hot) against 60
XMCP P range_buf p_switched VDD sg13_hv_pmos w=240u l=0.4u ng=24   $ a wider PMOS adds more off capacitance than it saves in Ron

* Cf bank switch, closed in range 0
XMFN T range_n t_switched VSS sg13_hv_nmos w=26u l=0.45u ng=2   $ C bank switch scaled, Ron 313 ohm worst against 390
XMFP T range_buf t_switched VDD sg13_hv_pmos w=40u l=0.4u ng=4

* keepers, closed in range 1
* A parked unit is held at VREF so that it joins P or T at the node's own DC level when RANGE falls.
XMCKN p_switched range_buf VREF VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ settles 44 pF from a rail within 2 us
XMCKP p_switched range_n VREF VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMFKN t_switched range_buf VREF VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMFKP t_switched range_n VREF VDD sg13_hv_pmos w=2u l=0.4u ng=1

* lag compensation
* The followers' lag leaves -w^2*L*tau in the inductor, and tau goes as 1/gm of the level shifters. Each
* C unit returns to VSS through an NMOS in triode whose gate comes from a diode at an Itune copy, so
* its resistance follows 1/gm over process, temperature and Itune, as tau does. A short rppd in series
* moves the part that the triode overshoots at ff_cold, where the Q row leaves the least room.
XMTC vtrack VC VDD VDD sg13_hv_pmos w=80u l=2u ng=16      $ Itune/2, replica density
XMTD vtrack vtrack VSS VSS sg13_hv_nmos w=4u l=1u ng=1    $ one unit finger; wider or narrower tracks worse at ff_cold
XCTB vtrack VSS cap_cmim w=20u l=20u                      $ holds the gate still against the plates' swing
XMTF p_triode vtrack VSS VSS sg13_hv_nmos w=336u l=1u ng=84    $ fixed unit, about 115 ohm at tt
XRTF p_low p_triode VSS rppd w=10u l=1.3u                 $ about 44 ohm with the heads
XMTS s_triode vtrack VSS VSS sg13_hv_nmos w=224u l=1u ng=56    $ switched unit, less its gate's Ron
XRTS s_low s_triode VSS rppd w=10u l=1.3u

* C unit, 6 x cap_cmim 61.5u x 61.5u (34.1 pF at typ), fixed
XCP1 P p_low cap_cmim w=61.5u l=61.5u
XCP2 P p_low cap_cmim w=61.5u l=61.5u
XCP3 P p_low cap_cmim w=61.5u l=61.5u
XCP4 P p_low cap_cmim w=61.5u l=61.5u
XCP5 P p_low cap_cmim w=61.5u l=61.5u
XCP6 P p_low cap_cmim w=61.5u l=61.5u

* C unit, switched
XCS1 p_switched s_low cap_cmim w=61.5u l=61.5u
XCS2 p_switched s_low cap_cmim w=61.5u l=61.5u
XCS3 p_switched s_low cap_cmim w=61.5u l=61.5u
XCS4 p_switched s_low cap_cmim w=61.5u l=61.5u
XCS5 p_switched s_low cap_cmim w=61.5u l=61.5u
XCS6 p_switched s_low cap_cmim w=61.5u l=61.5u

* Cf unit, 4 x cap_cmim 30u x 30u (5.42 pF at typ), fixed
XFP1 T VSS cap_cmim w=30u l=30u
XFP2 T VSS cap_cmim w=30u l=30u
XFP3 T VSS cap_cmim w=30u l=30u
XFP4 T VSS cap_cmim w=30u l=30u

* Cf unit, switched
XFS1 t_switched VSS cap_cmim w=30u l=30u
XFS2 t_switched VSS cap_cmim w=30u l=30u
XFS3 t_switched VSS cap_cmim w=30u l=30u
XFS4 t_switched VSS cap_cmim w=30u l=30u

.ends ocobpf_cbank
