# Design notes

These notes keep each design failure met while building the first cut of ocobpf, with its cause and the
fix that went in. Figures are from `signoff sim signoff/ocobpf.toml BENCH --corner C --samples 0` on the
schematic unless a note says otherwise.

## Active inductor

**X offset and supply sensitivity from the body effect.** The first X stage drove the PMOS output's gate
from an NMOS follower on Y. That follower's source sat about 0.9 V below the NMOS output's source, so the
two NMOS saw different body effect, the idle current moved with VDD and f0 moved by -11.3 % at 2.7 V and
+5.4 % at 3.6 V (psens, tt, -40 C). The NMOS follower (XMS1) now takes its gate from B, so its source sits
near X and its body effect matches the output NMOS, and a PMOS diode (XMS5) drops from there to A. The
shift fell to -2.6 % (-40 C) and -1.7 % (125 C).

**Even-order distortion from unequal halves.** With a PMOS/NMOS aspect ratio of 2 in the X pair the NMOS
half carried most of the signal and nearly cut off. HD2 was 5.3 % (THD -25.5 dBc, tt, range 1). Class-AB
cancellation needs equal K, and the NMOS follower's effective K includes its body effect, so the PMOS is
now five times the NMOS (30u against 6u, both 1 um long), with a larger overdrive. THD is -45.6 dBc at
worst (ff_cold, range 1).

**Tuning collapse at 2.7 V.** Once the overdrive was raised, f0 at 50 uA reached only 0.64 MHz (range 0,
ss_hot). The level-shifter sources and the mirror mains were in triode, because the stack from VDD through
B, the NMOS output, X, the PMOS output and A to VSS leaves about 0.8 V of overdrive in all at ss_hot. The
Itune replica went to W/L 80 so that its copies have a small Vdsat, the mirror mains and cascodes were
widened until their current density at 50 uA sits below that of the VCASN reference, and the X offset
was set near -0.25 V so that both ends of the stack have room. f0 at 50 uA is now 1.60 MHz (range 0,
ss_hot). The op bench prints the least margin.

**Lag in the follower halves.** With the shifter current at Itune/4 the A side, which runs through two
followers, lagged the B side enough at 2.5 MHz to spoil the even-order cancellation (THD -38.6 dBc,
ff_cold, range 1). The shifters now run at Itune/2 with twice the width, which brought it to -45.6 dBc.

**Negative series resistance from the follower lag.** The voltage follower's gain lags by 1.5 to 3 ns,
which leaves Re(Zin) = -w^2*L*tau in the inductor. At tt this raised Q to 3.8 and the gain at f0 to
+0.7 dB, and later to +1.7 dB once the devices grew. Each C unit now has a series rppd with R*C close to
the lag (about 150 ohm on the fixed unit, 130 ohm plus the gate's Ron on the switched one), which cancels
the term at both carriers. The gain at f0 is now -1.1 to +0.4 dB over the corners.

**Shifter source in triode at 50 uA.** The first whole sign-off read a least margin of 16.5 mV at ss_hot
with Itune at 50 uA, on the source that feeds B (XMS4). XMS2 went from 8 um to 12 um, which lowers B and
the X offset by about 50 mV, and the margin rose to 66 mV.

**Input cascodes in triode at 125 C and 2.7 V.** At tt, 125 C and 2.7 V (the supply row's low end) the
cascode of the top mirror's input branch (XMP1C) read -39 mV with Itune placed. VCASP sat 0.43 V beyond
its reference there, which leaves the main device more Vds than it needs and the cascode too little. The
VCASP resistor went from 35 to 27 kohm, and the margin rose to 34 mV.

**Mirror cascodes in triode at 125 C with the fixed-current bias.** VCASP and VCASN first came from the
beta multiplier's 10 uA through a diode and an rppd drop. That current and its drop grow with temperature
while the cascode window (about Vth - Vov) shrinks, so with Itune placed the top mirror's input cascode
(XMP1C) read -75 mV at ff, 125 C, 2.7 V, and XMQ1C, XMR1C and XMN1C followed (crossing runs of the first
cut). Each cascode bias is now a Sooch stack fed by an Itune copy (Itune/8) at the density of the mirrors
it serves: a diode-connected replica of the cascode on top of a weak replica of the main device, which
sits in triode and sets the mains' Vds. Two things were needed besides. With the stack at the mirrors'
own density the mains had 36 mV at ff_cold (weak inversion, where the stack's Vds shrinks), and weakening
the triode replica to fix that put the input cascodes at -56 mV at ff, 125 C, 2.7 V with Itune at 50 uA
(strong inversion, where the mains' Vds grows with the square root of the current). The cascodes went to
twice their width, for a smaller Vdsat, and each stack's Itune copy has a 10 kohm source resistor, which
holds the copy back at the top of the span. The least margin over the op bench's conditions rose to
59 mV (XMP1C, ff, 125 C, 2.7 V, Itune 50 uA; schematic runs of `signoff sim signoff/ocobpf.toml op` at
ss_hot, ss_cold, ff_cold, and at tt and ff_cold with `--at temp=125 --at vdd=2.7`). Once the mirrors
were degenerated (below), the crossing run found XMP1 at 42.7 mV with ff devices and wcs passives at
-40 C, 3.6 V and Itune 50 uA (extracted core), because the stack's resistor carries the held-back copy
while the mains' drop grows with Itune. The PMOS stack's triode replica went from L = 1 um to 1.2 um,
which gives 72 mV there and 69 mV or more at every corner (`signoff sim benches/crossings.toml op`).

**THD lost to narrow fingers in the drawn core.** The first drawing folded XMO4 into four 1.5 um fingers
and XMS1 into four 1.2 um fingers so that the two followers' X pairs could share a centroid. On the
extracted core THD fell to -34.2 dBc at ff_cold and -38.0 dBc at ss_cold (spec run of `signoff run
signoff/ocobpf.toml`). The schematic with the same folding gave -34.3 dBc at ff_cold, so the cause is the
devices, not the wiring: the hv NMOS threshold moves with finger width, which unbalances the class-AB
halves. Both are now two fingers (3 um and 2.4 um) in the schematic and the layout, in a dABBAd centroid,
and the level-shifter PMOS (XMS2, XMS4) carry the drawn finger counts in the schematic too. THD on the
extracted core is -43.4 dBc at worst (ff_cold, range 1; `signoff sim signoff/ocobpf.toml thd`).

## Layout

- The first drawing of the core took every net to Metal4 trunks at the side. Re(Zin) at 2.5 MHz read
  -226 ohm at tt and -537 ohm at ss_hot on the extracted core (limit -270), and removing only the 68 fF
  on the voltage follower's B node moved tt by +248 ohm (core bench of `signoff run
  signoff/ocobpf_core.toml`). The level-shifter and mirror nodes now join through short Metal4 links over
  the rows, and only the ports go to the side trunks.
- Magic writes rppd without its EXTBlock layer (111/0), so neither the kit's DRC nor a read-back saw the
  degeneration resistors as resistors. `layout/add_extblock.py` adds the layer to the GDS when it is
  written, and `make layout` fails if that step leaves no GDS.
- After the level shifters doubled, the rows were first kept left-aligned with the old order, and the
  A, B and S1 nodes of both followers carried 310 fF of wiring in all (extracted core). Centring the rows
  on the widest one, so that the two X groups stand over each other, and ordering the PMOS shifters XMS5,
  XMS2, XMS4 outward from the XMO3 group brought it to 282 fF. The centring also put the VCN link on the
  pitch next to A's in both followers (3.9 and 3.5 fF between them). The link placement now keeps the VCN
  and VCNF links 4 um from those of A, B and S1, which leaves about 1 fF from the crossings and 279 fF
  on A, B and S1.
- With the doubled shifters and the triode series elements of the C bank, the core rows read 727 and
  697 ohm at ss_hot on the extracted core (limit 500, `signoff run signoff/ocobpf_core.toml`), and the
  schematic core in the same decks reads 827 and 941 ohm. Those rows then held Itune at 18 uA, about half
  of what ss_hot needs, where the inductance is twice as large and so is any residue of the compensation.
  The core bench now places Itune on the carrier with Cf on T (see Lag compensation, below).
- Once the bottom mirror went from 15u/0.5u to 30u/1u in the schematic, LVS of the core failed on
  XMN1 to XMN3 of the current follower and XMN1 of the voltage follower, still drawn as four 3.75 um by
  0.5 um fingers (`signoff run signoff/ocobpf_core.toml --only lvs` on the drawing of commit 394e5d8).
  They are now eight 3.75 um by 1 um fingers each, and the group takes the XMP group's order. The
  planted crossed X-gate fault no longer applied, because its patch carries the dummy load's table
  line as context, and it was refreshed with it. The row grew by 33.5 um but stays within the XMP row,
  so the outline is unchanged. The wiring on DN rose from 41.1 to 65.6 fF in the current follower and
  from 23.1 to 30.7 fF in the voltage follower (Magic extraction of both drawings), and the core rows
  hold at every corner (`signoff run signoff/ocobpf_core.toml -j 2`, commit 40d9ed1).
- The power-down clamps were first drawn with each channel's tracks in the order in which their nets
  first appear in the row, as before. A, B and S1 of both followers then carried 292.7 fF of wiring,
  against 279.0 fF before the clamps (Magic extraction by `signoff extract signoff/ocobpf_core.toml` of
  both drawings). The current follower's shifters stand first in their rows, so its A, B and S1 had the
  tracks farthest from the devices, and each of their drains crossed the whole source channel. Its B
  clamp, first in the PMOS shifter row, added a 15 um stub between two VSS stubs of its own island, and
  B rose by 4.0 fF. A, B and S1 now take the tracks nearest their row in both channels, and the enable
  nets take the outer gate tracks, which brings the six nodes to 262.7 fF with the clamps.
- In the first sign-off run of the clamps, the kit's DRC found three NW.f1 errors (NWell space to a
  substrate tie inside ThickGateOx, 0.62 um), where an NMOS clamp stood 1.2 um before a PMOS island.
  A PMOS island now keeps 3.2 um from a transistor island on either side. The resistor islands lie
  outside ThickGateOx and keep 1.2 um, as before.
- With the core extracted, the start-up bench took about 13 minutes a corner (its 1 ms ramp at a 20 ns
  step cap, and the other cases at 10 ns), which put CI near 45 minutes. The caps are now 100 ns on the
  1 ms ramp and 20 ns elsewhere. The figures moved by under 0.03 us (`signoff sim signoff/ocobpf.toml
  startup --corner ss_hot,tt`), and CI takes about 27 minutes.

## The rest drawn

The bias, the banks, the buffer and Rf are drawn in the core's way, each by its own script, and the
scripts share their row placement and routing (`layout/rows.tcl`). Every block passed the kit's DRC and
LVS in netgen the first time its own configuration ran, so the notes below are about what the drawing
changed and what the benches met on the extracted blocks.

- Rf moved from the top into `ocobpf_input` as six 51 um bars in series, and its schematic carries the
  same six bars, so that the heads of the drawn serpentine are in the schematic too. The extracted Rf
  equals the kit's rppd of the same bars to within 2e-6 % at every corner (row `rf_drawn`,
  `signoff run signoff/ocobpf_input.toml`). The old single 306 um bar read 0.2 ohm of head less; the
  core rows moved by under 0.1 ohm (`signoff sim signoff/ocobpf_core.toml core --corner tt`).
- The bank's range ratio misses 1 % on the schematic bank (1.42 to 1.65 %, `signoff sim
  signoff/ocobpf_cbank.toml cbank --schematic` at each corner). The switches' channel and junction
  capacitance joins P only in range 0, and the models take the junction areas as if no diffusion were
  shared. The series triode also lowers Im(Y)/w more at 2.5 MHz than at 1.25 MHz, about 0.5 % of the C
  ratio at tt. On the drawn bank the switches share their diffusion columns and about 61 fF of wiring
  sits between T and t_switched, and the ratio reads 0.77 to 0.97 % (C 2.015 to 2.019, Cf 1.994 to
  1.997), the worst at ss_hot, so the plates were not trimmed.
- The bank's deck first kept its readings in `let` vectors across four AC runs and stopped with "vector
  not available", because each analysis opens a new plot. The deck now writes each AC point to a file and
  `measure.py cbank` takes the ratios.
- Without its start-up devices the bias still starts on the 1 us and 1 ms ramps at tt (0.20 us and
  0 us) and stays at zero current only when EN rises with VDD already up, so the planted start-up fault is
  caught by the EN case alone (51 us against 20 us, every corner, `signoff run
  signoff/ocobpf_bias.toml`).
- The Cf switch fault swapped w and l on the schematic alone. With the bank drawn, the extracted bank
  ignored the patch. The patch now swaps them in the bank's drawing too, each device as one finger
  (0.45 um by 26 um and 0.4 um by 40 um), because the original two and four fingers would be 0.23 um and
  0.1 um wide, which the generator draws at 0.46 um and LVS then refuses.
- With every block extracted the filter carries 993 MOS fingers, against about 600 with the core alone,
  and the first whole run of `signoff/ocobpf.toml` (five jobs beside other work) took 65 minutes for its
  rows. It reached its operating points at ss_cold in the tune, main, thd, noise and op benches only
  through ngspice's transient fallback. In range 1 at 5 uA the main bench then found no zero-phase crossing and failed.
  ngspice's KLU solver converges there and cuts the analysis time by a third with the same figures (ac
  at tt: 64.6 s against 96.1 s, the AC data equal to 5e-8). KLU has no `.noise`, so the noise decks
  select Sparse, which still fell back at ss_cold. The starting guess that the ac and ring benches give
  (T, P and the parked plates near VREF) now stands in every placed bench at the nominal supply, and the
  noise bench at ss_cold then converges without the fallback and reads the same figures (162.5 and
  202.3 uVrms).
- In the first clean-clone CI run with every block extracted (commit 992a7b0), the startup bench at
  ff_cold reached the operating point of its last case (RANGE high, the parked C plate held at VDD)
  only through the transient fallback, while ngspice reported the nets between Rf's bars singular
  during gmin stepping. The start-up figure of that case comes 30 us after t = 0 and read 3.7 us, but
  the state it started from was not defined. The extraction first named those nets by position, so
  the input's layout now labels them R1 to R5 as the schematic does, and the startup and placed benches
  give them the same starting guess as T. The case still fell back with KLU and converges with Sparse,
  as it did in the whole run before KLU, so the startup deck keeps Sparse.
- The wire loads between blocks are re-estimated from the drawn blocks' port positions in the floorplan
  of the datasheet (T 10 fF, P 2 fF, OUT and VIN 4 fF each). The earlier estimates (60 fF on T and
  80 fF on P) also covered the wiring inside the bank, which the extraction now carries.

The filter's rows before and after the drawing, worst over the four corners, from the clean-clone CI
runs at commit d93f58d (core alone extracted) and at 2461059 (all five blocks extracted):

| row | limit | before | after |
|---|---|---|---|
| f0 at 50 uA, range 0 / 1 (MHz) | at least 1.25 / 2.5 | 1.50 / 2.90 | 1.49 / 2.87 |
| f0 at 5 uA, range 0 / 1 (MHz) | at most 1.25 / 2.5 | 0.70 / 1.36 | 0.70 / 1.35 |
| carrier gain started by EN, range 0 / 1 (dB) | -2 to +1 | -0.90 to -0.21 / -0.66 to -0.13 | -0.91 to -0.21 / -0.65 to -0.11 |
| f0/2 rejection, range 0 / 1 (dB) | at least 10 | 12.8 / 12.9 | 12.9 / 13.2 |
| Q, range 0 / 1 | 2.5 to 5.0 | 2.80 to 3.92 / 2.87 to 4.10 | 2.84 to 3.96 / 2.94 to 4.19 |
| Q over 20 seeds at tt, range 0 / 1 | 2.5 to 5.0 | 3.20 to 3.65 / 3.27 to 3.74 | 3.27 to 3.71 / 3.39 to 3.83 |
| gain at f0, range 0 / 1 (dB) | -2 to +1 | -0.89 to -0.15 / -0.63 to -0.07 | -0.90 to -0.15 / -0.62 to -0.06 |
| ringing, range 0 / 1 (dB) | at most -40 | -134 / -130 | -140 / -130 |
| ringing over 20 seeds at tt, range 0 / 1 (dB) | at most -40 | -150 / -149 | -141 / -145 |
| THD, range 0 / 1 (dBc) | at most -40 | -46.0 / -45.6 | -46.1 / -45.7 |
| f0 against supply, range 0 / 1 (%) | within 3 | -2.77 / -2.92 | -2.81 / -2.92 |
| supply current (mA) | at most 2.4 | 0.74 | 0.75 |
| buffer phase margin (deg) | at least 55 | 75.1 | 74.0 |
| bias start-up (us) | at most 20 | 0.10 | 0.14 |
| core start-up (us) | at most 20 | 6.2 | 6.2 |
| noise (uVrms, stretch) | at most 150 | 277 | 274 |
| f0 against temperature (%, stretch) | within 20 | -16.1 | -16.1 |
| least Vds - Vdsat (mV) | at least 50 | 69.8 | 70.1 |
| the same at 125 C and 2.7 V (mV) | at least 50 | 83.3 | 83.6 |
| Q over 20 seeds at ss_hot and ff_cold, range 0 / 1 | 2.5 to 5.0 | 2.64 to 4.16 / 2.70 to 4.34 | 2.69 to 4.17 / 2.79 to 4.41 |
| gain over 20 seeds at ss_hot and ff_cold, range 0 / 1 (dB) | -2 to +1 | -1.31 to +0.74 / -1.05 to +0.81 | -1.25 to +0.85 / -0.99 to +0.93 |
| Re(Zin) of the core, range 0 / 1 (ohm) | -270 to 500 | +62.5 to +197.3 / +44.1 to +195.8 | +60.9 to +194.2 / +31.7 to +183.1 |
| core settling after RANGE falls (us) | at most 20 | 6.0 | 6.0 |

The gain over the seeds at ff_cold rose by about 0.1 dB and now lies 0.07 dB under its limit in range
1, while the lowest Q rose by 0.05 and 0.09. The core's Re(Zin) at ff_cold in range 1 reads 31.7 ohm
with every block extracted against 44.1 ohm in the core's own configuration, where the bias, the bank
and the buffer are schematics, so the drawn blocks take about 12 ohm off the inductor's series loss
there. In the extracted bank, P carries 82 fF to VSS and 178 fF to the parked plate's net, which is
held at VREF in range 1. Beside the 31 pF of C that lowers the bank's series R seen from P by about
3 ohm. The rest was not traced to a layout element, and nothing in the drawing was changed for it.
The late ringing of -130 to -170 dB is the solver's floor rather than the filter's, and moves by a few dB from one run to the next, so the move of its worst seed from -149 to -145 dB says nothing of the drawing.

## Mismatch at the corner extremes

Over 20 seeds at ss_hot and ff_cold (`signoff sim signoff/ocobpf.toml ac --corner ss_hot,ff_cold
--samples 20`, schematic, after the cascode bias above) Q fell to 2.29 and the gain at f0 rose to +2.94 dB
at ff_cold, and the gain fell to -2.73 dB at ss_hot. A sensitivity run ranks the contributors: each
device's threshold is moved by one sigma of the kit's mismatch through a source in series with its gate,
and Re(Zin) of the core is read at the carrier. At ff_cold, where the mirrors run near weak inversion
(gm/Id about 25 per volt), this gives sigma(Rs) of 455 ohm, 70 % of it from the bottom mirror's input and
its copy to the Z- source (XMN1 and XMN3), and 173 ohm at ss_hot. Three attempts were made.

| attempt | change | sigma(Rs), ff_cold / ss_hot | outcome |
|---|---|---|---|
| 1 | bottom mirror 15u/0.5u to 30u/1u (four times the area) | 402 / 162 ohm | area alone helps little; not kept |
| 2 | rppd source degeneration, 10 kohm on the PMOS mirrors and 2 kohm on the NMOS mirrors, with scaled resistors in the cascode bias stacks | 284 / 88 ohm | least margin 17 mV (XMP1, ss_cold, 50 uA) and 48 mV (XMO3, ss_hot, 50 uA); not kept |
| 3 | the same with 4.9 kohm and 1.4 kohm | 310 / 101 ohm | kept |

The NMOS mirrors can take little degeneration because their input node (DN) sits under the PMOS X
output, which runs short of room at ss_hot with Itune at 50 uA, and VCASN serves both NMOS mirrors, so
the Z- sink (XMQ) gets the same resistor. With attempt 3 both Q rows over the seeds hold (2.82 to 4.31
and 2.88 to 4.21) and the gain holds at ss_hot (-1.20 dB at worst), but at ff_cold the gain reaches
+2.14 and +2.26 dB (4 of 20 seeds outside in each range; mean +0.67 and +0.82 dB, sigma 0.59 dB). On
the extracted core (clean-clone CI run) the gain at ff_cold reaches +1.39 and +1.68 dB (4 and 8 of the 40
values outside), and the Q rows hold (2.67 to 4.26 and 2.79 to 4.27).

The remaining miss is mostly the corner mean, not the spread. The core with an ideal C and no series
resistor reads Re(Zin) of -836 ohm at tt (Itune 18 uA), -556 ohm at ss_hot (32 uA) and -1154 ohm at
ff_cold (12 uA). Read as -w^2*L*tau, that is a lag of 4.4, 3.6 and 5.0 ns, so the lag follows the bias
current (the level shifters' gm into the output devices' gates) more than the process. The C units'
series rppd cancels it at tt only, and its own spread (rppd and cap_cmim bcs at ff_cold, wcs at ss_hot)
moves the same way. The corner means of Rs sit near -310 ohm at ff_cold and +290 ohm at ss_hot, where
the plan wants both near +170 ohm. A compensation that tracks the bias current, or a smaller lag, is
the next step.

**The lag is the shifters' own capacitance.** Doubling or quadrupling the level shifters (current and
width together, so their density and the headroom stay) was expected to cut the lag. It cut Re(Zin)
with an ideal C only from -750 to -619 and -631 ohm (tt, 20 uA, range 1, schematic), because most of
the capacitance on A and B is the shifters' own. A run that adds 50 fF at one node at a time (same
conditions) ranks the nodes: the voltage follower's B moves Re(Zin) by -117 ohm, its A by -80 ohm, the
current follower's DP by -58 ohm, the voltage follower's S1 by -38 ohm, DN by -27 ohm, and every other
node by under 15 ohm. The doubled shifters were kept for their noise (below), and the lag is now
cancelled by a series element that follows it.

**A series element that tracks 1/gm.** Each C unit returns to VSS through an NMOS in triode, gated from
a diode that carries an Itune/2 copy, so its resistance follows 1/gm over process, temperature and
Itune, as the lag does. Against tt, the triode's resistance at each corner's placed Itune reads 1.165
(ff_cold), 0.856 (ss_hot) and 0.875 (ss_cold), where the lag's own ratios are 1.13, 0.90 and 0.91, and an
rppd's are 0.84, 1.24 and 1.22 (schematic runs of the element alone and of the core with an ideal C). A
diode of one 4 um finger tracks best: one of 1 um reads 1.355 at ff_cold, and wider ones 1.19 to 1.22.
At ff_cold, where Rf*Cf is lowest, the Q row needs the lowest mean, so a 44 ohm rppd in series takes
the part that the triode gives too much there. The lag on the extracted core with an ideal C, and the
mean Rs with the bank, before and after:

| corner | Itune (uA) | lag before (ns) | lag after (ns) | mean Rs before (ohm) | mean Rs after, range 0 / 1 (ohm) | sigma(Rs) after, range 0 / 1 (ohm) |
|---|---|---|---|---|---|---|
| tt | 20.2 | 4.4 | 4.05 | | 132 / 133 | 140.2 / 140.3 |
| ss_hot | 35.7 | 3.6 | 3.63 | +290 | 200 / 192 | 87 / 87 |
| ss_cold | 21.6 | | 3.67 | | 182 / 194 | 137 / 136 |
| ff_cold | 13.0 | 5.0 | 4.56 | -310 | 59 / 40 | 214 / 215 |

The lag before was read at 18, 32 and 12 uA on the earlier drawing, and the means before are the
figures above. The lag after is range 1 with an ideal C (`zid` exploration deck, extracted core of
commit e1941e5). The means and sigmas after are the core bench over 20 seeds with Itune placed on each
carrier (`signoff sim signoff/ocobpf_core.toml core --samples 20`, extracted core of commit bf56400, and
of 8915142 at ss_cold, with the same cells). The budget asks for means of +70 to +270 ohm and sigma(Rs)
of at most 140 ohm at every corner. The ff_cold mean sits lower on purpose, sigma(Rs) misses at ff_cold,
and at tt it misses by 0.3 ohm (below). On the drawing of commit e1941e5, before the series elements
moved toward the fixed unit and before the power-down clamps, the same runs read means of 127 / 130,
199 / 193 and 47 / 31 ohm with sigmas of 157 / 155, 95 / 93 and 242 / 239 ohm at tt, ss_hot and
ff_cold.

The doubled shifters, the VCN filters and the series triodes were paid from the supply headroom, and
the clean-clone CI run at commit a5faca5 (extracted core) reads what they cost. The supply current at tt
is 0.74 mA (0.69 mA before), within the plan's 1.5 mA. The worst THD over the four corners is -45.6 dBc
(-43.4 dBc before), and the least Vds - Vdsat is 69.8 mV, and 83.3 mV with tt and ff devices at 125 C
and 2.7 V. The supply row is unchanged at -2.77 % (range 0) and -2.92 % (range 1) from 3.3 V to 2.7 V
at tt, -40 C. It meets the 3 % limit but not our aim of 2 %. The changes took their bias from VC and left
the row where it was, and we have not yet looked for what in f0 follows VDD.

**Matching, three more attempts.** Runs that keep the kit's mismatch in one group of devices at a time
(mm_ok=0 on the rest, 20 seeds at ff_cold, schematic, the gain at f0 in range 0) rank the groups. Before
attempt 4 the bottom mirror (XMN1 to XMN3 with their resistors) gave sigma 0.39 dB of the whole 0.59 dB.

| attempt | change | gain sigma at ff_cold, range 0 (schematic) | outcome |
|---|---|---|---|
| 4 | bottom mirror 15u/0.5u to 30u/1u, degeneration kept | 0.589 to 0.379 dB | kept |
| 5 | X-stage NMOS and XMS1 at twice the width and length (12u/2u and 19.2u/2u) | 0.389 to 0.341 dB | not kept: the gain is small against 280 fF more on B and a new THD balance |
| 6 | the lag compensation above, which moves the corner means | gain at ff_cold +0.95 / +0.90 dB at worst over the seeds (extracted) | kept |

After attempt 4 the shifters (XMS, XMB and the filter bars) give 0.18 dB, the X-stage pairs 0.15 dB,
the bottom mirror 0.13 dB, the other mirrors 0.10 and 0.09 dB, and the rest under 0.04 dB, so no single
group is left to fix cheaply. With attempts 4 and 6 both gain rows over the seeds hold at ss_hot and
ff_cold, and so do the Q rows. On the drawing of commit e1941e5 the margins at ff_cold were thin: the
gain reached +0.954 dB in range 1 and Q fell to 2.570 in range 0 (`signoff sim signoff/ocobpf.toml ac
--corner ff_cold --samples 20`, extracted core). With the series elements moved toward the fixed unit
(commit f7fad26) and the clamps drawn, the clean-clone CI run at commit a5faca5 reads the gain over the
seeds at ff_cold from -0.73 to +0.74 dB in range 0 and from -0.65 to +0.81 dB in range 1, and Q down to
2.64 and 2.70 (extracted core).

**Noise.** The shifter bias VCN now reaches the A sinks through a low-pass of 100 kohm (ten rppd bars)
and a 4.1 pF MIM, and the shifters run at Itune with twice the width. The noise bench at tt on the
schematic core (range 0 / range 1, uVrms, `signoff sim ... noise --schematic`):

| attempt | change | tt, range 0 / 1 |
|---|---|---|
| | new C bank, first-cut core | 243 / 330 |
| 1 | VCN filter, 400 kohm rhigh and 2 pF MIM | 214 / 273 |
| 2 | the same with the shifters doubled / quadrupled | 184 / 236, 161 / 210 |
| 3 | 100 kohm rppd and 4.1 pF MIM with doubled shifters (kept) | 188 / 239 |
| | the filter with 16 pF, or with an ideal 400 kohm | 161 / 217, 165 / 218 |
| | an NMOS gate as the filter capacitor | 283 / 290 |

The quadrupled shifters cost 4 dB of THD in range 0 at ff_cold (-48.1 to -44.4 dBc, schematic), so the
doubled ones were kept. A larger filter buys little, because the filter's own resistor noise then
matches the diode's, and the rest comes from the shifters, the Itune replica, the mirrors and the X
pairs in about equal parts. An NMOS gate as the capacitor sits near its threshold and added noise of its
own.

On the extracted core with the filter kept, the noise bench reads 177 / 218 uVrms at tt (range 0 / 1),
224 / 277 at ss_hot, 163 / 201 at ss_cold and 145 / 177 at ff_cold, against 230 / 312, 300 / 410,
216 / 297 and 185 / 246 before the issue's changes (`make noise-sources` at commit 952e826, and at
commit 666aac4 before). The row misses at 150 uVrms, and our own worst-corner budget of 250 uVrms misses
at ss_hot in range 1. The breakdown shows where the noise went. The shifter bias fell from a third of
the noise power to 1 to 4 %. In range 1 at tt the current follower's level shifters now give 35 %, the
mirrors' degeneration resistors 22 %, the Itune replica 10 %, the Z+ and Z- mirrors 10 % and 7 %, and
its X pair 7 %. The replica's share rose from 0.2 %. The shifters' sources (XMS4) take their
current from VC directly, while the VCN filter now keeps the same noise off their sinks (XMS3), so it
no longer cancels between the two. We read it so from the breakdown and have not run the case alone. The next step would filter VC where it feeds the shifters, or trade
degeneration resistance for mirror area, and both move the core's lag and matching again. The row
stays in the pending list.

## Crossings

`make crossings` runs each block's shortest bench at eight crossings of the operating range, with the
core extracted, and `doc/crossings.md` records every figure. In its first record two things missed. The
op bench read 42.7 mV with ff devices and wcs passives at -40 C and 3.6 V, mended in the VCASP stack
(see above). The core's own Re(Zin) row, which then held Itune at 18 uA, read down to -708 ohm at 2.5 MHz
with ss devices and bcs passives at 125 C and 2.7 V, and missed at three more crossings at 125 C, where
f0 needs 21 to 28 uA and the followers' lag at 18 uA is larger. The core bench now places Itune on each
carrier, and the C units' series triode follows the lag. The record of commit 8915142 has no miss at
any crossing. Re(Zin) of the core reads +34 to +199 ohm (lowest with ff and ss devices and bcs passives
at 125 C, 2.7 V, range 1), Q 2.76 to 4.10, the gain at f0 -0.75 to -0.05 dB, the least Vds - Vdsat
70.1 mV and the slowest start-up 6.0 us.

## Headroom

The op bench prints the least Vds - Vdsat over every device of both followers and the buffer, with Itune
placed for range 1 and with Itune at 50 uA. These are its figures on the extracted core, from the
clean-clone CI run of `signoff run signoff/ocobpf.toml` (the op bench names each finger by its nets, and
the table gives the schematic device they belong to).

| condition | Itune placed | device | Itune 50 uA | device |
|---|---|---|---|---|
| tt | 89 mV | XMQ1 (Z- sink input) | 122 mV | XMP1 (top mirror input) |
| ss_hot | 125 mV | XMS3 of the VF (A sink) | 69 mV | XMO3 of the CF (PMOS X output) |
| ss_cold | 89 mV | XMQ1 | 79 mV | XMS3 of the VF |
| ff_cold | 69 mV | XMQ1 | 104 mV | XMP1 |
| tt, 125 C, 2.7 V | 125 mV | XMQ1 | 126 mV | XMS3 of the VF |
| ff, 125 C, 2.7 V | 83 mV | XMP1C (top input cascode) | 106 mV | XMN1C (bottom input cascode) |

The stack that binds at 2.7 V runs from VDD through the shifter source (XMS4), B, the NMOS output's Vgs
with its body effect (about 0.9 V threshold), X, the PMOS output's Vsg and A to the A sink (XMS3). At
ss_hot with Itune placed (about 32 uA) it leaves roughly 0.8 V of overdrive for both outputs together,
so the sizes above are a balance between this stack and the THD row, which wants more overdrive at
ff_cold. The last two rows are the project row `sat_margin_hot_2v7`.

## Benches

- ngspice reads `<` and `>` in a `.control` expression as redirection, so the Itune search first ran on
  an empty vector. The decks use `lt`, `gt`, `le` and `ge`.
- A parameter named `rhigh` collides with the kit's resistor subcircuit of that name and stops the deck
  with "Undefined parameter". The startup deck names it `rangehigh`.
- A `save` list without the noise sources leaves `noise` with no data, and after `noise` the current plot
  is the integrated one. The noise deck saves everything and steps back one plot before writing the
  spectrum.
- Vectors made with `let` are lost at each new analysis, so the Itune search keeps its state in `set`
  variables.
- On mismatch sample 17 at tt, in range 1 of the ac bench, Newton settled on a non-physical operating
  point with T near -122 V, and the Itune search stopped with the carrier not bracketed (seen in a spec
  run of `signoff run`, schematic). The ac and ring benches, which run at the nominal supply only, now
  give a `.nodeset` of T, P and the switched plates near VREF, and all 20 samples pass in both ranges.
  The guess is not put in the shared fixture: after `alter vdd` the guess is stale, and the psens and
  tdrift benches then reached their operating points only through the transient fallback.
- The clean-clone CI run at commit 786f0de took 8,013 s, and the next one did not finish in the CI's
  2 hours. Its time went mostly into the 64 ac and 24 ring runs, which spend most of theirs on
  operating points (below), into two lock runs of about an hour each, and into main and idd runs that
  failed slowly. With the Itune search below, one run of one core at tt takes
  112 s (ac), 259 s (ring), 674 s (main, Sparse), 423 s (idd, Sparse), 846 s (thd, before the new
  search), 1,137 s (startup), 334 s (noise), 218 s (op) and 3,497 s (lock_r0), each beside other runs
  on the same machine. The comparator's offset bench now ends its bisection after ten halvings (0.04 mV
  wide, 36 s a run at tt).
- With every block of the front in the filter, each operating point of the whole filter takes about
  12 s of one core (tt, `rusage all`: 12,422 equations and 1,224 Newton iterations of dynamic gmin
  stepping, 11.4 s of it in device loads), against about 4 s for the 112 points of one search sweep.
  Newton alone never converges there: the first iteration meets a singular matrix on an internal node
  of a kit rppd (`nr1#i1`), with or without a shunt on every node. So the Itune search now starts at
  20 uA and steps on f0 ~ Itune^0.6, then by secant on ln f0 against ln Itune, instead of reading both
  ends of the span first (the tune bench reads those), and the decks take the supply from the VDD
  source's own value instead of an operating point. At tt the ac bench went from 196 s to 112 s of one
  core, with Itune 19.471 / 20.845 uA against 19.506 / 20.841 uA before, Q 3.4262 / 3.5526 against
  3.4297 / 3.5522 and gain -0.4134 / -0.3115 dB against -0.4140 / -0.3114 dB (range 0 / 1, every block
  drawn, `signoff sim ... ac --corner tt --samples 0`); the search still stops within 0.1 % of the carrier.
- With the model, the controller's bench and its flow in CI, the clean-clone run took 30.5 minutes. The
  ac bench's final sweep went from 400 to 200 points a decade: on the four corners' ac runs of that CI
  run, taking every second point moves f0 by under 1e-6, Q by under 3e-5 and the gain at f0 by under
  0.001 dB. The model bench's impulse record went from 20 us to 12 us, which moves none of its figures
  in the fourth digit (seven time constants of the slowest decay are about 8 us). The next clean-clone run
  took 28 min 35 s. In it the lowest Q over the 20 seeds at tt reads 3.214, where the earlier record gave
  3.22.
- A bench's deck run by hand with plain `ngspice -b` stopped at "Unknown model type psp103va", because
  the kit's OSDI device models are loaded by sign-off's start-up file, not by the decks. The run
  folder's `spice/.spiceinit`, copied next to the deck, loads them.
- Once the core ran extracted, the op deck's probes (`@n.xdut.xcore.xcf.xmp1...`) no longer named any
  device, because the extracted netlist numbers its devices (X0, X1 and so on, one per finger). The op
  bench is now a command bench: `benches/op_run.py` reads the netlist that sign-off supplies, walks the
  core and the buffer, leaves out the devices whose gate is EN or an inverted EN (enable logic, clamps
  and hold switches) and shorted dummies, and writes and runs the deck. It labels each device with its
  nets, for example `xdut.xcore.x68 (xcf_dp1 xcf_dp VDD)` for a finger of XMP1.
- The main and idd benches start their transients with EN low, and most cases of the startup bench
  start with the supply at 0 V. ngspice's operating point at t = 0 failed there. At tt it was found by
  source stepping, and at ss_cold and ff_cold gmin and source stepping failed as well and ngspice fell
  back to its transient op, which leaves every floating node wherever the ramp of the sources put it.
  An EN-low op of the fixture, run by hand on the extracted core at each corner, showed three causes:
  - The fixture's ideal Itune sink pulled the open ITUNE pin to -24 V (tt) or -28 V (ff_cold). A diode
    to VSS in the fixture now stands in for the DAC's compliance and holds the pin near -0.6 V. With EN
    high the pin sits a PMOS Vsg below VDD and the diode is reverse-biased.
  - OUT floated in power-down (see Output buffer).
  - In the core, the shifter nodes (A, B, S1 of both followers), the current follower's mirror inputs
    (DP, PI, NI) and the cascode nodes under them sit between off devices and are held by leakage only.
    At ss_cold the fallback left DP at 0.76 V and the top mirror's cascode nodes at 2.81 V, above VDD.
    The clamps listed under Open notes define all of them.

  With all three mends, the hand-run EN-low op converges at all four corners without source stepping
  or the transient op (dynamic gmin stepping at most). The core's clamps were added to a copy of the
  extracted netlist for that, and to a copy of the schematic core in a throwaway configuration. With
  the schematic core, the main and idd benches then converge at tt and ff_cold, where the same
  configuration without the clamps still falls back.

  The startup bench had faults of its own. Its `.ic` on the parked C plate applied in every case, so it
  held the plate at VDD/2 with the supply at 0 V, and with RANGE low it fought P through the closed
  switch. Its `.nodeset` of T and P at VDD/2 was stale with the supply at 0 V. The plate is now held
  by a bench switch for the operating point of the RANGE cases only, and the guess and the hold source
  scale with the starting supply. Even 1.8 V behind the open switch's 1e12 ohm was enough to stop the
  supply-off operating point at ff_cold. Every case now converges on the drawn core at tt, ss_hot and
  ff_cold.

  The main and idd figures do not move, and the startup figures move where the old start was wrong
  (`signoff sim signoff/ocobpf.toml BENCH --corner C --samples 0`, extracted core, before and after):

  | figure | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | main, carrier gain r0 / r1 (dB) | +0.059 / +0.138, unchanged | -0.611 / -0.664, unchanged | +0.376 / +0.650, unchanged |
  | main, f0/2 rejection r0 / r1 (dB) | 14.68 / 14.89, unchanged | 15.69 / 15.76, unchanged | 13.35 / 13.75, unchanged |
  | idd, r0 / r1 (mA) | 0.6825 / 0.6898, unchanged | 0.7979 / 0.8130, unchanged | 0.6696 / 0.6744, unchanged |
  | startup, core start after the 1 us ramp (us) | 4.74 to 4.93 | 6.24 to 5.96 | 4.06 to 4.08 |
  | startup, core start, worst (row `core_startup`, us) | 5.12 to 5.13 | 6.24 to 5.96 | 4.12 to 4.13 |
  | startup, bias off current (nA) | 0.26, unchanged | 1.13, unchanged | 0.68 to 0.33 |

  The start after the 1 us ramp is later at tt and earlier at ss_hot, because the plate of the switched
  C no longer starts charged to VDD/2 in an unpowered chip. The bias off current at ff_cold is read 5 us
  after the ramp, before the bias block's leakage-held nodes have settled, so it follows the start.
- The idd bench averages the supply current over the last 5 us of a 30 us transient, 24 us after EN
  rises. The slowest core start is about 6 us (ss_hot), so the window opens more than 17 us after the
  core has settled. The operating point at t = 0 gives no figure.

## Real-number model

- The model's first impulse record was flat and the bench stopped with "the response has not decayed".
  The impulse bench waited for OUT to fall below VREF + 50 mV before it pulsed VIN, but OUT sat at VREF
  before EN had taken effect, so the pulse fell inside the model's start-up hold. The bench now waits
  for OUT to rise into the hold and fall out of it again.
- Icarus 13 does not bind a `string`-typed parameter that is overridden from the command line ("Unable
  to bind variable"), and it mis-reads a `case` on a string. The parameter file's name is an untyped
  parameter, and the file's keywords are read with an if/else chain.
- The model bench's range-1 block runs set RANGE from `v(vdd)` after an operating point, and failed
  while the deck's `save` list left that vector out. Every deck of the bench now saves `v(vdd)`.
- The model's THD read 2 to 10 dB better than the transistors' at 100 mV (`make model-thd` against the
  thd bench). The thd bench, with T and P saved as well, gives the same THD at T as at OUT at tt
  (-46.4 and -46.3 dBc in range 0), so the buffer adds nothing and the shortfall lay in the core. We ran
  the whole filter at tt once by hand with zero-volt sources in the core's T and P leads (extracted
  core, Itune placed as in the thd bench, runs not kept) and fed the recorded V(T) and V(P) through the
  model's current equations. T's current matched within 8 % at the second and third harmonics. P's second harmonic was 0.293 uA against the model's 0.171 uA in range 0, and 0.364 uA
  against 0.157 uA in range 1. Two causes showed up.
  - P's current is a joint function of T and P, because the voltage follower's X pair is driven by
    V(T) - V(P). A 41 by 41 DC grid of both ports raised the model's figure to 0.238 uA (range 0) and
    0.222 uA (range 1), and brought the third harmonic to within 4 % and 16 %.
  - The rest doubled from 1.25 MHz to 2.5 MHz and fitted kappa * dV(T)/dt * (V(T) - V(P)) in both
    ranges, with kappa real within 8 degrees: -2.3e-12 A*s/V^2 at tt and -3.4e-12 at ff_cold. This is
    the skew between the follower's halves. The PMOS output takes its gate from A, two followers after
    T, and the NMOS output from B, one follower after T, so their second-order currents cancel at DC
    but not at speed. A first-order lag on the large-signal current, as on y_PT, moved the harmonic by
    a few percent and the wrong way.

  The model bench now sweeps T at five values of P (within +/-150 mV) in the run of its T sweep, and
  the model adds the cross term of that grid to P's current. It also runs a 1.25-period transient of
  the core with T and P driven as at resonance at each Itune point, and fits kappa to the second
  harmonic that the DC tables leave out. The fit's quadrature share was printed as `skew_quadrature`
  (0.07 to 0.22 over the corners, worst at the ends of the Itune span), where the bench now prints
  `skew_left` and `skew_lag_ns` (below). With both, the model reads
  within 1.3 dB of the thd bench at every corner and range (Model THD against input amplitude, runs of
  `make model-params` and of the thd bench at each corner). A hand run of the whole filter at tt with
  250 mV on VIN (the thd bench's transients with the amplitude raised, extracted core, not kept) gave
  -39.0 and -37.5 dBc in ranges 0 and 1, where the model reads -39.0 and -37.4 dBc. The cost is in
  the core deck. Run side by side at tt, it took 168 s of ngspice
  analysis time against 91 s before. Every analysis of the core starts with an operating point of
  about a thousand Newton iterations (gmin stepping each time), so the grid's rows ride in the T
  sweep's own run, where they add about 1,250 iterations an Itune point, and the transient adds one
  operating point and about 400 iterations of its own. Sweeps of 21 points in place of 41 saved no
  iterations, because each larger step took more of them. In Icarus the cross term is looked up at
  every step, and ctrl_sim went from 4 min 43 s to 5 min 56 s of CPU with the same locks.
- `cross` is a SystemVerilog keyword (covergroups), and Icarus stops with a syntax error at a variable of
  that name. The model names its present cross table `res_cross`.
- After the C units got their series triode (see A series element that tracks 1/gm, above), the model
  drifted at the ends of the Itune span. The bench measured the bank once, at the middle table point
  (15.8 uA), and the model held one series R and C a range, but the C bank's series R now runs from
  193 ohm at 5 uA to 63 ohm at 50 uA in range 0 at tt (316 to 104 ohm in range 1). With too much R at
  the top of the span the model's Q fell up to 17.7 % short of the transistors' and its gain at f0 up to
  1.6 dB, and with too little at the bottom its Q read up to 4.7 % high. The passives deck now also runs
  the bank at each of the seven table points, with VC from the bias cell at that Itune and T and P
  forced at that point's operating point, an AC of three frequencies within 2 % of the carrier each. The
  model interpolates the series R on log(Itune) as it does the transconductances, and the C linearly.
  The Cf bank has no element that follows Itune and moves by under 0.03 ohm and 0.0001 % over the span
  at every corner, so it stays one R and C a range. The deck's analysis time went from 1.0 to 1.7 s to 3.2 to 6.6 s
  a corner with two benches running side by side, and by 0.24 s at tt when run alone.

  | corner | run | f0, worst (%) | Q, 5 uA, range 0 / 1 (%) | Q, 50 uA, range 0 / 1 (%) | gain, 5 uA, range 0 / 1 (dB) | gain, 50 uA, range 0 / 1 (dB) |
  |---|---|---|---|---|---|---|
  | tt | before | +0.62 | +1.6 / +3.7 | -13.3 / -16.6 | +0.18 / +0.34 | -1.29 / -1.55 |
  | tt | after | +0.63 | -1.3 / -0.9 | +1.4 / +5.1 | -0.08 / -0.05 | +0.06 / +0.45 |
  | ss_hot | before | +0.55 | +1.3 / +3.0 | -13.0 / -17.7 | +0.14 / +0.29 | -1.24 / -1.59 |
  | ss_hot | after | +0.65 | -1.2 / -0.8 | -0.9 / -0.5 | -0.07 / -0.04 | -0.09 / +0.02 |
  | ss_cold | before | +0.52 | +2.3 / +4.7 | -15.6 / -16.3 | +0.21 / +0.41 | -1.41 / -1.67 |
  | ss_cold | after | +0.57 | -1.2 / -0.6 | -0.6 / +2.9 | -0.09 / -0.04 | -0.02 / +0.26 |
  | ff_cold | before | +0.55 | +1.9 / +4.4 | -13.5 / -6.5 | +0.21 / +0.39 | -1.17 / -0.78 |
  | ff_cold | after | +0.65 | -1.4 / -0.8 | +1.8 / +13.3 | -0.08 / -0.04 | +0.24 / +1.05 |

  The errors are the model less the transistors (`signoff sim signoff/ocobpf.toml model --corner C
  --samples 0`, extracted core, at commit 0241726 before and 65b7d0f after). What is left grows with
  f0 rather than with Itune. It is largest in range 1 at 50 uA, where f0 is 5.3 MHz at ff_cold, 4.1 MHz
  at tt and under 3 MHz at ss_hot, and the frozen R had hidden it at ff_cold. It does not come from the
  bank: read at each point's own f0 instead of the carrier, the series R moves by under 0.2 ohm (a hand
  run of the same deck at tt, not kept). The next suspect is the core's two-port fit, whose lags are
  single poles over 0.2 to 8 MHz. At the comparison points on either side of the carrier, where the
  loop places Itune, the Q errors stay within 1.5 % and the gain errors within 0.12 dB.

- After the merge of the bank's interpolation, `make model-params` stopped at ff_cold with "model_r0_6.txt
  holds nan or inf". At 50 uA the P node's real part rises as w^2 with no corner inside the fitting band,
  and the fit of its excess lag (g + s*c + gz*s*tauz/(1 + s*tauz)) then fits better the shorter tauz is,
  with a larger gz and a more negative c: the search ran to its floor of 52 ps with c at -343 pF, more
  than the C bank, so the model's capacitance at P went negative and the node ran away. The search now
  starts at TAU_Z_MIN, 1 ns, the model's default time step, and a unit test with a w^2 real part holds
  it there.

- The parameters regenerated on the drawing with the power-down clamps (`make model-params` at commit
  8915142, extracted core) keep the model's f0 within 0.67 % at every corner, and near the carriers its
  Q within 2.8 % and its gain within 0.24 dB. At the top of the span they read worse than on the drawing
  before the clamps (model-bank table above): at 50 uA in range 1 the model's Q is high by 23.2 % at tt,
  13.0 % at ss_cold and 38.6 % at ff_cold (+5.1, +2.9 and +13.3 % before), and its gain by up to
  2.97 dB. The fit of the P node's excess lag now ends at large gz with a short tauz and c_pp down to
  -8 pF there, and the skew fit's quadrature share has risen to 0.47 to 0.70. The new lag floor is not
  the cause. We refitted the same tt runs with the old floor by hand (not kept), and the Q error read
  +23.7 %. We have not found which of the clamps' loads the single-pole form of the P node misses, and
  the model's figures above 3 MHz are not to be trusted until it is.


- The cause of that error is the model's lumping, not the fits. Solving the two-port with the same
  fitted forms in the frequency domain (the core's own AC runs of the model bench at ff_cold, 50 uA,
  range 1, with the bank's R and C at that point) gives Q 5.81 against 5.83 for the transistors and
  5.73 with the measured admittances instead of the fits. Adding the P node's fitted capacitance to C
  behind the bank's series R, as the model did, gives 8.29, which the model read (8.30). At the top of
  the span the excess-lag term of the P node fits with tau_z on its 1 ns floor and a large g_z, and the
  node's own capacitance then comes out large and negative (-12.9 pF against 31.1 pF of C). Behind R it
  took C to 18.2 pF and the bank's loss to a third. It can't stand as a state of its own either, since
  a negative capacitance on a node is an unstable pole. Each node now takes the series R and C whose
  admittance equals that of the bank branch beside the node's own capacitance at the tank's resonance,
  at each Itune. At the point above that is 262 ohm and 18.3 pF in place of 90 ohm and 18.2 pF. On the
  model bench's runs of the first whole sign-off with all five blocks extracted, the worst Q error fell
  from +42.3 % to -1.6 % at ff_cold, from +22.4 to -1.5 % at tt and from +13.9 to -1.3 % at ss_cold, and
  the worst gain error from up to +2.95 dB to within 0.12 dB, with f0 unchanged. The regenerated
  parameters (`make model-params` at commit 2e9db37) read the same, and `ctrl_sim` has no failure
  with them.
- With the same parameters the model's THD at 100 mV read 1.0 to 3.3 dB better than the thd bench of
  the clean-clone CI run at commit a5faca5, where the drawing before the clamps gave -1.3 to +0.6 dB.
  The model read low at every corner, so it missed part of the second harmonic. The skew fit's real
  kappa left 0.47 to 0.70 of the fitted harmonic in quadrature on this drawing (0.07 to 0.22 before),
  and at every Itune point of every corner that share was a lag of the skew current behind
  kappa * dV(T)/dt * (V(T) - V(P)), 15 to 45 degrees at 5 MHz. The lag grows with Itune, from 8 ns at
  5 uA to 17 ns (ss_hot) and 32 ns (ff_cold) at 50 uA. The skew current now reaches P through a
  first-order lag, and the fit takes kappa and the lag's time constant from the same second harmonic
  (`skew` and `skew_lag` in the parameter file). kappa grows with the lag, by 1/cos of its phase, so the
  fit holds the phase within 60 degrees and reports what it then leaves (`skew_left`). On the present
  drawing it leaves nothing (below 1e-15 at every corner).

  We chose the lag over a second coefficient on the time derivative of the skew product, which takes
  the same quadrature at 5 MHz. The model steps the lag exactly (an exponential update), so it is stable
  at any step, and it smooths the one-step pulse of the impulse bench, where a second difference of T
  would spike. The two forms also part below the fitted frequency. The derivative's quadrature falls as
  the square of frequency, and the lag's share only as the frequency itself, so the lag keeps more of
  the skew at 2.5 MHz, the second harmonic in range 0, where the model read furthest from the bench.

  | corner | range | thd bench (dBc) | model, real kappa (dBc) | model, kappa with lag (dBc) | model less bench, after (dB) |
  |---|---|---|---|---|---|
  | tt | 0 | -46.0 | -47.6 | -47.0 | -0.9 |
  | tt | 1 | -45.6 | -46.6 | -45.6 | +0.0 |
  | ss_hot | 0 | -48.9 | -51.1 | -50.7 | -1.8 |
  | ss_hot | 1 | -49.3 | -50.8 | -49.7 | -0.4 |
  | ss_cold | 0 | -47.4 | -50.7 | -49.9 | -2.4 |
  | ss_cold | 1 | -47.7 | -49.4 | -48.0 | -0.3 |
  | ff_cold | 0 | -47.1 | -48.9 | -47.9 | -0.8 |
  | ff_cold | 1 | -45.9 | -46.9 | -45.6 | +0.3 |

  The thd bench's figures are those of the clean-clone CI run at commit a5faca5 (extracted core). The
  model's figures are `make model-thd` at 100 mV, before with the parameters of `make model-params` at
  commit 8915142 and after with those of the model bench run at each corner on commit 4c18bf4 (extracted
  core both times). Only the skew lines of the parameter files moved, so the model's f0, Q and gain
  did not. In range 1 the model now reads within 0.4 dB of the bench. In range 0 it still reads 0.8 to
  2.4 dB better. The fit sees the skew at one frequency only, and range 0's second harmonic lies an
  octave below it, so how the skew falls with frequency is assumed there, not measured. A second
  transient of the core at 1.25 MHz would settle that.

## Tuning-loop controller

- The first start-up wait was 16 us (640 clocks). The model holds OUT 100 mV above VREF for its 7 us
  start-up, and the comparator's mean (5 us in the testbench) follows that excursion, so strobes taken
  within a few of its time constants after the start-up read a DC error. The wait is now 32 us (1280
  clocks), about five time constants of the mean after the start-up.
- In the stock flow, a clock buffer every 100 um let the tree builder hang all 16 leaf buffers on the
  root buffer, twice Liberty's fanout limit of 8, which the flow's final report flagged. With a buffer
  every 50 um each clock buffer drives four.
- Icarus pads a string chosen by a conditional operator to the longer operand's length, so the
  testbench's case-set name did not match. It is chosen with if/else.
- With the model parameters of the redrawn core (bf56400), ctrl_sim failed one check of 45 at ff_cold.
  With a +5 mV comparator offset in range 0 the loop locked at code 28 (1.3355 MHz), and the expected
  lock of 1.3042 MHz lay below code 27 (1.3065 MHz). We held the model at each code around the locks
  and read OUT less its mean at each rising edge of ref, as the comparator does. The strobe zero there
  is 1.3076 MHz, 0.04 of a code step above code 27, so code 28 is the right lock. Every lock at every
  corner is the first code above its zero, and the controller was not at fault. Nor was the model,
  although the P node's fit now trades a larger g_z*tau_z against a negative c_pp (net 3.4 to 5.3 pF
  at ff_cold, smooth in Itune). Its small-signal response puts the zero within 0.02 % of an ideal
  band-pass with the model's own f0 and q, and its large-signal terms move it by under 0.03 %. The
  expectation was the weak part. It added the damped frequency, the lag, the offset and the mean's
  ripple to first order, with q and the swing taken at the locked code, and it read 0.12 of a code
  step low here. The testbench now solves the band-pass's periodic response to the square wave for
  the f0 at which the strobe reads the offset, with the lag and the mean filter. It takes q in
  proportion to f0 (C and R stay put while Itune moves L), and scales the reading by the swing at the
  code where that swing was read. A lock that follows a vote at the code below holds no strobe of its
  own, and ss_cold in range 1 with -5 mV is such a case. The tolerance is still one code step each
  side.

  | range | offset (mV) | code | strobe zero (MHz) | first order (MHz) | error (steps) | solved (MHz) | error (steps) |
  |---|---|---|---|---|---|---|---|
  | 0 | 0 | 26 | 1.2686 | 1.2696 | +0.036 | 1.2686 | +0.000 |
  | 0 | +5 | 28 | 1.3076 | 1.3042 | -0.117 | 1.3076 | +0.001 |
  | 0 | -5 | 25 | 1.2318 | 1.2333 | +0.054 | 1.2318 | -0.001 |
  | 1 | 0 | 28 | 2.5481 | 2.5509 | +0.051 | 2.5479 | -0.003 |
  | 1 | +5 | 29 | 2.6219 | 2.6169 | -0.087 | 2.6218 | -0.001 |
  | 1 | -5 | 26 | 2.4792 | 2.4837 | +0.083 | 2.4790 | -0.004 |

  The rows are ff_cold. At tt, ss_hot and ss_cold the first-order expectation lay within 0.075 of a
  step of the zero and the solved one lies within 0.016 (-0.016 at ss_hot, range 1). The strobe zeros
  come from the model alone (`ocobpf_biquad` held at each code with the testbench's front end at
  2.5 ns steps, a hand run, not kept), and the expectations from `python3 benches/ctrl_sim.py` at
  bf56400 and with this fix. Note that the check keeps no margin where a zero sits just above a code.
  At tt in range 1 with no offset the zero is 0.013 of a step above code 39, and the solved
  expectation clears it by 0.006.

## Self-tuned mode

The lock error's budget at each corner follows. The loop keeps the last code under the strobe's zero Z,
so the lock lies between Z less one code step and Z, widened by the comparator's offset. Z is the damped
frequency's term, 1/sqrt(1 - 1/(4Q^2)) - 1, plus the lag term pi*f_ref*d/Q, less the mean's ripple,
1/(2*pi*f_ref*tau)/(2Q) with tau = 10 us. The lag d is the buffer's (the model's, without its half step)
less the comparator's aperture, the delay from REF's edge to the instant at which it reads IN (its
aperture row on the schematic, `signoff sim signoff/ocobpf_cmp.toml cmp` at each corner). The offset term
is 2.5 mV (the comparator's 3 sigma budget) over OUT's swing at the strobe, over 2Q. Q, the lag, the swing
and the step come from ctrl_sim at commit 532b12b (model, transistor DAC law). Left out: the input
switch's delay after REF (its logic adds a nanosecond or so, which acts as more aperture) and the model's
large-signal shift at ff_cold (up to -0.4 %).

| corner | range | Q | damped frequency (%) | buffer lag (ns) | comparator aperture (ns) | lag term (%) | mean ripple (%) | zero Z (%) | offset, 3 sigma (%) | one step (%) | lock window (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 3.36 | +1.13 | 2.3 | +0.7 | +0.19 | -0.19 | +1.13 | +/-0.57 | 1.95 | -1.39 to +1.69 |
| ss_hot | 0 | 3.93 | +0.82 | 3.1 | +3.0 | +0.01 | -0.16 | +0.67 | +/-0.63 | 1.58 | -1.54 to +1.30 |
| ss_cold | 0 | 3.83 | +0.86 | 2.8 | +1.0 | +0.19 | -0.17 | +0.88 | +/-0.63 | 1.91 | -1.66 to +1.52 |
| ff_cold | 0 | 2.79 | +1.65 | 1.8 | -0.1 | +0.26 | -0.23 | +1.68 | +/-0.61 | 2.05 | -0.98 to +2.29 |
| tt | 1 | 3.50 | +1.04 | 2.3 | +0.7 | +0.37 | -0.09 | +1.31 | +/-0.53 | 2.10 | -1.32 to +1.85 |
| ss_hot | 1 | 4.15 | +0.73 | 3.1 | +3.0 | +0.02 | -0.08 | +0.68 | +/-0.57 | 1.47 | -1.36 to +1.25 |
| ss_cold | 1 | 4.01 | +0.79 | 2.8 | +1.0 | +0.36 | -0.08 | +1.07 | +/-0.59 | 1.91 | -1.43 to +1.65 |
| ff_cold | 1 | 2.91 | +1.51 | 1.8 | -0.1 | +0.50 | -0.11 | +1.90 | +/-0.57 | 1.90 | -0.58 to +2.47 |

The comparator's preamplifier first made it read IN about 3 ns ahead of REF's edge, which raised every
zero by 0.2 % a nanosecond at 2.5 MHz and put the top of the window at ff_cold, range 1, at +3.2 %. Its
strobe now passes a slow inverter pair, which holds it back by about 3 ns (aperture -0.1 to +3.0 ns over
the corners). Every window then lies within -1.7 % and +2.5 % of the carrier, inside the 3 % row. The
1 % goal holds for the zero itself at every corner but ff_cold, not for the whole window with one code
step and the full offset budget.

- The first reference was VREF +/- VDD/30 (110 mV at 3.3 V), which kept the comparator's offset term
  small. At ff_cold the model's f0 falls a little with OUT's swing, and ctrl_sim locked every search a
  code under the linearly solved zero (1.2186 against 1.2710 MHz in range 0, -2.5 % from the carrier).
  At VDD/60 the offset budget of 2.5 mV still costs only about 0.6 % (the strobe reads
  (4/pi)*Vsq*sin(phi) with phi about 2Q*df/f0), the large-signal shift falls under 0.4 %, and the locks
  at ff_cold land within 0.1 % of the carrier. The divider's taps moved from 19 um to 9 um bars.
- The divider's first taps were set for VDD/30 open-circuit and read 10 % low with Rf loaded by a held
  tank, because each tap sits about a kohm from VREF. They are now set a little wide (1.02 times open,
  0.97 times loaded). The divider's middle is tied to VREF, so the square wave's mean follows VREF
  whatever the bars' spread (within 0.52 mV at every corner, extracted).
- The first input switch (40/80 um) read 0.27 % of Rf at ss_cold. It was halved to save area and
  capacitance on A, and reads 0.22 to 0.75 % extracted, the most at ss_hot.
- In the controller's testbench the comparator's held decision started at 0 and did not change before
  the first vote, so `always @*` never ran and `sign` stayed unknown; the search then walked up one code
  a vote. The block is `always_comb`, which runs once at time zero.
- DAC, first cut: the law was 6 % steeper than its ratios, because each mirror's diode had a longer L
  than its outputs and the gain grew with the current. Every mirror is now one finger throughout. At
  ff_cold several nodes held only by leakage (clamped gates, the cascode node with ACT low) made its
  operating point fall back to a transient; the DAC bench sets `rshunt=1e12`, and a broken point would
  show as a failing step, not a false pass. The VBN copies went from 16 to 17.2 um so that code 0 sits
  about 9 % under its 10.1 uA bound at ss_hot as well as 63 over 44.4 uA.
- DAC over 20 seeds at tt (not a row): the steps never reverse, but the largest reaches 4.6 % (15 to 16)
  against the row's 4 % at the nominal point. More area on the bit-3 diode and the PMOS mirror would
  bring it in.
- Level shifters, first cut: the VGOOD chain never conducted while its PMOS diodes had their bulks on VDD
  and a 0.3/10 um bleeder took its current. The diodes' bulks are on their sources and the bleeder is
  0.15/40 um. A narrow diode at the beta multiplier's current moved the threshold by 0.2 V from ss_cold
  to ss_hot; one wide diode, whose drop falls with temperature, beside the rppd, whose drop rises with
  the bias current, holds the spread to 0.04 V. Doubling REF's pull-down cut its rise at ss_hot from 1.92
  to 1.15 ns at the cost of a 3.06 ns fall; the rise times the comparator and the input switch.
- The comparator's first cut held IN on its first gate through a switch at REF's edge. Its decisions on
  +/-2.5 mV failed at every corner: the switch's tracking lag (about 2 ns into 0.7 pF) is worth 2.4 to
  4.7 mV at the sine's slew, its charge lands on one side (-1 to -3 mV), and a matched switch on the mean
  pumps the 2 Mohm node by 0.5 to 2 mV. The second cut has no switch at IN or at the mean: a continuous
  preamplifier ahead of a latch strobed by REF (see the comparator below).
- The lock bench ended in ngspice's "timestep too small" at an edge of REF in every variant first
  tried (KLU or Sparse, gear or trapezoidal, slower bridge edges, d_cosim delays of 20 and 40 ns, itl4 =
  100, a larger gmin, minbreak, shunts of 1 to 10 fF), after 10 to 60 us of search. A 100 fF shunt on
  every node carried one search to DONE on code 33, but at that code the filter without the shunt sits
  at +11.9 %, so that lock said nothing of the real filter.
- Each failure came at the first step after the dac_bridge's event for an edge of REF: the last
  accepted point looked ordinary (every node within the rails, the largest step-to-step change 10 mV on
  the comparator's preamplifier), and the step then failed down to delmin/8 with "cause unrecorded".
  Scratch runs in range 1 at tt (decks from the bench's own generator, each run to its first
  stop) narrowed it down:
  - The same netlist driven by PWL copies of the controller's outputs from a failed run, or by a
    d_source replay of its events through the same bridges, went past the edge where the co-simulation
    had stopped. They ran only a few edges further, so they do not prove the co-simulation guilty.
  - A gate-level copy of the controller (yosys to XSPICE d_and, d_dff and so on, no Icarus) stopped the
    same way at 45 and 56 us, so d_cosim itself is not the cause.
  - The comparator's strobe node STBD swung 1.9 V past the rails on each edge of REF (see the comparator
    below). With it mended the run still stopped, on the very edge as before (59.4 us with KLU).
  - XSPICE lowers trtol from 7 to 1 whenever an A device is present, which took about five times the
    time points. `.options xtrtol=7` puts back the sign-off's own, and the runs reached the same edges in
    a fifth of the CPU time.
  - With 1 ns bridge edges (the plan's figure for logic pins, which the kit's buffers sharpen) and a
    d_cosim delay of 40 ns over a largest step of 20 ns, the search ran through: DONE at 91.5 us on code
    28 in range 1 with the sign-off's own options and xtrtol 7 (50 CPU minutes), and at 96.8 us on code
    29 with Sparse, a 10 fF shunt and reltol 1e-3. The AC run at codes 28, 29 and 30 puts f0 at +1.69,
    +3.69 and +5.66 % from the carrier, so the 10 fF shunt alone moved the lock by one code and out of
    the 3 % row. The bench has no shunt and uses the sign-off's own options with xtrtol 7, 1 ns bridge
    edges, a 40 ns d_cosim delay and 20 ns steps.
  We have not found which element fails at those edges, and a change in the netlist can bring the stop
  back. It did: with the comparator drawn (its extracted layout in place of the schematic) the clean-clone
  CI run at commit 786f0de stopped at 49.5 us in range 1 and at 54.5 us in range 0 (3,700 CPU seconds),
  each in the vote at code 8.
- With every block drawn, at tt (`signoff sim ... lock_r0 / lock_r1 --corner tt`, decks otherwise as in
  CI), each solver setting stopped range 1 at an edge of the controller's outputs (a falling edge of REF
  or a change of code), always with the step cut to an
  eighth of delmin on a failed Newton solve ("cause unrecorded"). Range 1 stopped at 41.88 us on
  Sparse, at 41.88 us on Sparse with itl4 = 100, at 49.48 us on KLU with itl4 = 100, at 44.73 us on KLU
  with rshunt = 1e12 and itl4 = 100, at 49.93 us with the trapezoidal method, at 61.88 us with reltol
  1e-3, and at 82.28 us on Sparse with rshunt = 1e12 (on code 28, where the run with the schematic
  comparator locked). Range 0 on Sparse ran through: DONE at 111.9 us on code 25, f0 at -0.21 % from the
  carrier, FAIL low, in 3,469 CPU seconds. The bench now uses Sparse, so CI locks range 0 and range 1's
  rows stay open. The stops move with any change in tolerance or time grid, so we still read them as
  a fault in the event-driven side of ngspice at a bridge's event, not in the filter, but have not
  shown it.
- Range 1 at tt on Sparse, rerun with every vector saved (the bench's deck by hand, `ngspice -b`, commit
  2c2b09b), stopped again at 41.8775 us, the dac_bridge's event for a falling edge of REF, with the code
  still 0. Every node at the last accepted point lay within 5 mV of the same node at the falling edge of
  REF 400 ns before (41.4775 us), which the run passed, and the steps that led up to both edges were the
  same (20 ns, then about 13.5 ns onto the event). The state of the filter and the step history therefore
  do not tell the failing edge from a passing one. Three more tolerance settings on the same deck each
  stopped at a falling edge of REF: abstol = 1e-10 at 39.88 us, abstol = 1e-10 with vntol = 1e-5 at 67.88
  us (analysis time 3,280 s), and abstol = 1e-9 with chgtol = 1e-15 at 55.13 us (2,897 s).
- On the drawn level shifters at tt, EN_D pulsed once near VDD = 0.6 V on a 1 ms ramp. While VDD is
  under the thresholds, GOODB and the VGOOD inverter float, and VGOOD follows VDD (0.48 V at VDD =
  0.51 V even on the schematic); about 10 fF of wiring on GOODB then let VGOOD win the race against the
  VDDD inverter. Shortening GOODB (9.7 to 8.7 fF) was not enough. XGLO, a 0.15/10 um NMOS from VGOOD to
  VSS with its gate on VDDD, now holds VGOOD low whatever GOODB does; it draws 0.45 uA only while VGOOD
  is high and leaves the threshold where it was (2.4456 V at tt, schematic). EN_D then rises once at
  every corner, at VGOOD's rise (extracted, `signoff run signoff/ocobpf_lvl.toml`).
- Moving EN_D's trunk beside EN and AUTO made EN_D rise twice at ss_cold: its edge coupled back into the
  VDD-good detector through the bias, and the detector has no hysteresis. The trunk is back beside
  RANGE and SIGN_D, where it picks up 12 and 13 fF; the bench's SIGN and RANGE edges at 40 us, with VDD
  still at 0.1 V, put a 0.2 to 0.26 V bump on EN_D, under VDDD/2. Hysteresis in the detector would
  remove that coupling path and is not built.
- The level-shifter bench first probed the detectors' currents by instance name, which an extracted
  netlist renumbers. It now reads the shifters' own current from a run with EN low, where the bias and
  the detectors are off. With KLU that run took 27 minutes at tt, because on the extracted netlist KLU
  needed 13 to 15 Newton iterations a point wherever VDD was low or EN off, against about 2 with Sparse;
  the schematic converged normally. The block's configuration uses Sparse (figures within 4 to 5 digits
  of KLU), the idle run is 45 us long, and the configuration takes about two minutes.
- Level-shifter drawing: fingers of 0.5 um or less had their gate contact too close to the pads (M1.b,
  M2.b), and the 0.15 um fingers and the 0.5 um rppd's end pads fell under minimum area (M1.d, M2.d).
  The script moves those contacts out by 0.18 um and enlarges the pads.
- DAC drawing: `write_gds` runs the EXTBlock step, which stops on a block with no rppd, so the DAC's
  script writes its GDS itself. A single ring around each mirror's six rows would leave N+ more than
  20 um from a substrate tie (LU.b), so each row has its own ring, the units spread over the rows near
  a common centroid.
- Comparator, second cut: a plain 80/2 um pair with 8 kohm loads had a gain of 0.56 and a 2.2 ns pole
  set by the pair's own drain and Miller capacitance; a W/L-160 pair at 1 um with rppd loads and PMOS
  cascodes fixed it. With a wide tail both latch nodes charged to VDD before regenerating, and the
  unequal loads of the set-reset latch decided instead of the input; equal buffers, a NAND latch and a
  2/2 um tail fixed it. The latch's kick on the preamplifier coupled through the pair's Cgd into IN and
  the mean at different impedances (1.3 mV of offset); the cascodes cut it to 0.04 mV. The comparator
  reads IN 1.6 to 1.9 ns before REF's edge, because the preamplifier's delay (about 3.5 ns) is larger
  than the latch's own, so its aperture is a lead.
- Comparator offset, three recorded attempts (20 seeds each, schematic, |mean| + 3 sigma at ff_cold):
  the second cut (160/1 um pair, 42 kohm loads, 16 um latch inputs, 4/1 and 2/1 um cross-coupled pairs)
  read 3.36 mV; 320/1 um with 58 kohm loads and 32 um latch inputs read 2.07 mV but pushed the aperture
  to -5.3 ns at ss_hot, because the slower preamplifier outputs delayed the latch; 160/2 um with 58 kohm
  loads and 16/1 and 8/2 um cross-coupled pairs reads 1.88 / 1.68 / 1.90 mV (tt / ss_hot / ff_cold,
  limit 2.5). The cross-coupled pairs, not the latch inputs, had set most of the latch's own offset.
  With the trimmed strobe and the benches on Sparse it reads 2.04 / 1.89 / 2.11 mV (`signoff run
  signoff/ocobpf_cmp.toml` on a clean clone, before the power-down clamps below were added).
- Comparator strobe: the slow inverter pair first took its delay from 8 um gates on STBN. On each edge
  of STBN their channel charge went into STBD, which has little capacitance of its own, and STBD swung
  to VDD + 1.9 V and VSS - 2.3 V (+5.2 / -2.3 V at tt, +5.8 / -2.4 V at ff_cold), forward-biasing the
  drains. In CI that stopped 3 of the 60 offset runs with "timestep too small" ("trouble with node pre"
  was misleading). The gates are 2 um long and a MOS capacitor (XMCD, 9/3 um, three fingers) on STBD
  sets the delay; drawn, STBD stays within 0.08 V above VDD and 0.15 V below VSS. The schematic alone now
  holds the strobe back 1.1 to 1.6 ns less than before; XMCD is sized so that the drawn aperture lands
  near the old schematic's (0.29, 2.90, 0.47 and -0.58 ns at tt, ss_hot, ss_cold and ff_cold, extracted,
  against 0.68, 2.96, 1.01 and -0.10). The first XMCD (12/4 um) put the drawn aperture at 5.34 ns at
  ss_hot, over the 5 ns row.
- Comparator drawing: ABBA dummies first took the net of the neighbouring column, one side's drain, so
  PA, LP and OA carried up to 22 fF more than their twins and the latch decided against a 190 mV input.
  Every pattern now puts its dummies on a shared source (S, LT or VSS). The extracted layout then read
  -5.3 mV of systematic offset: a femtofarad on LP alone is worth about 1.2 mV, and LT's dummy-gate
  track beside DB, MEAN's link through the latch, STBB's link beside LP and unequal tracks each added
  some. DA and DB on the outer tracks screened by ACT, two mirrored latch islands, mirrored track order,
  MEAN on its own trunk, STBB's link 5 um from LP and LQ, and balanced track lengths took it to -0.06,
  -0.02 and -0.06 mV (tt, ss_hot, ff_cold, no mismatch); over 20 seeds the mean +/- 3 sigma lies within
  -1.76 and +1.56 mV (sigma 0.52 to 0.56 mV, against 0.71 to 0.78 on the schematic). The rhigh bars'
  free end pads were under Metal2's minimum area (M2.d) and are enlarged. Series stacks share a column
  only through the same terminal, so drain and source are swapped in the device table for XMGN, XMSA,
  XMSB, XML1 and XML3. Note that the kit's EXTBlock step covers rhigh but not its nSD layer, which the
  script adds after the GDS is written.
- The offset bench counts its transients and the ones that reached their end, and the measurement
  refuses a figure when any stopped early (a stopped run still leaves a value in the log) or when the
  trials did not fall on both sides of the trip point. It dropped the two bracket-end runs (13
  transients a sample instead of 15). A +/-10 mV bracket failed at ss_hot, where the precharge pedestal
  of about 10 mV moves the trip point to the bracket's end, so the bracket stays at +/-20 mV.
- In 3 of the 60 offset runs of the third cut one transient stopped with "timestep too small" at an
  edge of REF, so signoff gives the row no figure. Those runs pass with Sparse instead of KLU, and the
  comparator's configuration now uses Sparse. The lock bench, already on Sparse, still stops at an
  edge of REF.
- In the first clean-clone CI run of this step the model bench's whole-filter AC failed its operating
  point at ss_cold and ff_cold, with the comparator's pair source, its well and its drains held only by
  leakage while AUTO was low. Clamps to VSS on those nodes (gated by ACT) fixed ss_cold (the same deck
  rerun by hand). A run of the whole
  filter with a PWL stand-in for the controller went through 20 us of REF edges when the comparator's
  strobe was tied off and stopped at an edge when it was not, so the comparator's latch is where ngspice
  loses its way. Holding the strobe back by a slow inverter pair (for the lock's window, above) also
  gives the latch a slower clock edge.

- Input layout: Rf's bars are drawn end for end against the schematic, so that A and T leave towards the
  switches; netgen takes an rppd's ends as interchangeable. The row procedures strap neighbouring bars
  that share a net used by nothing else, which would have left VREF without a track if both short bars
  had their VREF end on the same side. The schematic gives the bars opposite orders.

## Capacitor banks

- The first C-bank gate (NMOS 100 um, PMOS 200 um) reached 60.4 ohm at ss_hot, where hot mobility makes it
  worse than at ss_cold. It is now NMOS 160 um and PMOS 240 um (51 ohm at ss_hot).
- A parked unit left floating would pull P by about 0.8 V when RANGE falls. Small keepers hold the parked
  plates at VREF, and P now moves by under 3 mV.
- The series triodes that follow the lag sit in the bank, below the C units' bottom plates, so they
  add no wire to P. The top's estimate on P (80 fF from the core's port to the top plates) stands
  until the bank is drawn. The triodes' own wiring lands on the bottom-plate nets, where 100 fF is
  about 640 kohm at 2.5 MHz beside a triode of about 115 ohm, so the estimate leaves it out.

## Output buffer

- The output sink first mirrored VBN into a local NMOS diode, so both devices sank current and the sink
  gate sat at 0 V. A PMOS 1:1 mirror now sits between the copy and the local diode.
- With a 7 uA bias at ss_hot the unity-gain bandwidth was 19.9 MHz. The input pair went to 40 um on a
  50 uA tail and Cc to 0.73 pF.
- With Rz near 1 kohm the phase margin fell to 61.8 deg at ff_cold with a low bias. Rz is now 2.6 kohm.
- While EN is low, OUT floated between the two off output devices into the ADC's capacitor, at 1.19 V
  at ff_cold and 37 mV at tt (EN-low op of the fixture, run by hand), and the benches' operating point
  at t = 0 did not converge. XMD3 now holds OUT at VSS while EN is low.

## Bias

- A small diode (1u/1u) for VCASN and VCASP did not track the 10u/1u reference over the corners (margins
  0.14 to 0.71 V). Each became a reference-sized diode plus an rppd drop carrying 10 uA (0.26 to 0.44 V),
  and later a stack fed by an Itune copy (see the cascodes in triode at 125 C, above).
- The ITUNE series switch (10u/0.5u) dropped 57 mV at 50 uA. It is now 20u with 4 fingers.

## Open notes

- In the clean-clone CI run at commit 786f0de, with every block of the front drawn and AUTO low, the
  main bench at every corner and the idd bench (tt) lost the whole filter's operating point: gmin and
  source stepping failed after singular-matrix warnings on internal nodes of the DAC's and the level
  shifters' devices, and the transient fallback stopped with "timestep too small". Cause: both decks
  start their transient with EN low (a pulse source), and KLU does not find that powered-down state as
  the transient's operating point, at any corner, whichever block is drawn or on its schematic, and
  whatever gmin, itl1 or gmin-step count is set. The same EN-low state converges as a plain `op` on KLU,
  and as the transient's operating point on Sparse, which reaches it by dynamic gmin stepping (scratch
  runs at tt). Fix: the main and idd decks set Sparse for themselves. With it, `signoff sim` of each at
  tt (schematic of no block, every block drawn) gives main carrier gain -0.45 / -0.34 dB and f0/2
  rejection 14.36 / 14.65 dB in range 0 / 1, and a supply current of 0.761 mA; main took 717 s and idd
  423 s of one core. The nodes that float while EN is low (the DAC's mirrors, the level shifters'
  bias) are not clamped; clamps like the core's would let KLU find the state too, and are not drawn.
- In the clean-clone CI run at commit 2c2b09b the main bench at ss_cold lost range 1's transient
  operating point on Sparse as well (dynamic and true gmin stepping, source stepping and the transient
  fallback all failed; range 0's came only through the fallback, after 27 minutes of its transient). That
  operating point was never the state the bench means: ngspice takes EN's dc value (high) for it, and EN
  then drops to 0 at the first step and rises again at 1 us. A first fix started each transient from rest
  (`uic`) with VDD already up, on the sign-off's KLU. At tt and ss_cold it ran (`signoff sim
  signoff/ocobpf.toml main`, every block drawn: at tt -0.449 / -0.344 dB and 14.33 / 14.64 dB, within
  0.01 dB of the Sparse deck's, in 414 s), but in the next clean-clone CI run (commit 7f7edd1) its first
  step at ff_cold failed ("timestep too small" at 0.1 ns, trouble with node ITUNE), and so it did with
  Itune ramped from zero or with ITUNE's initial voltage set; an EN-low operating point failed on KLU as
  on Sparse (3 us scratch runs of the CI's decks). Fix: VDD also starts from rest and rises over 0.5 us,
  with EN low, and EN starts the filter at 1 us; 3 us scratch runs started both ranges at all four
  corners, and `signoff sim signoff/ocobpf.toml main` at each corner (every block drawn, 415 to 483 s of
  analysis) gives carrier gain and f0/2 rejection in range 0 / 1 of -0.449 / -0.344 dB and 14.33 / 14.64
  dB at tt, -0.913 / -0.619 dB and 15.58 / 16.05 dB at ss_hot, -0.813 / -0.645 dB and 15.48 / 15.84 dB at
  ss_cold, and -0.211 / -0.110 dB and 12.90 / 13.19 dB at ff_cold, each within 0.01 dB of the Sparse
  deck's where that ran. In the CI run at 2c2b09b the startup bench at ss_cold passed its 30-minute
  time-out in its seventh transient, with CI's three sign-offs and four scratch runs sharing the eight
  cores; its time-out is now 90 minutes.
- The core's power-down clamps are drawn (see Layout). In the clean-clone CI run at commit a5faca5 the
  main, idd and startup benches on the extracted core reach every operating point without ngspice's
  transient fallback at all four corners, and the idle current comes from the idd bench's transient.
  Before the clamps were drawn, the main and idd benches reached their EN-low operating point through
  the fallback at tt (one of the two ranges) and ff_cold, and sign-off printed the note for them. The
  clamps are minimum devices gated by the followers' own EN and ENB, placed after the enable inverter:

  | cell | line | node | held at |
  |---|---|---|---|
  | ocobpf_cf | `XMD1 B ENB VSS VSS sg13_hv_nmos w=1u l=0.45u` | B | VSS |
  | ocobpf_cf | `XMD2 A ENB VSS VSS sg13_hv_nmos w=1u l=0.45u` | A | VSS |
  | ocobpf_cf | `XMD3 S1 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u` | S1 | VSS |
  | ocobpf_cf | `XMD4 DP ENB VSS VSS sg13_hv_nmos w=1u l=0.45u` | DP | VSS |
  | ocobpf_cf | `XMD5 PI ENB VSS VSS sg13_hv_nmos w=1u l=0.45u` | PI | VSS |
  | ocobpf_cf | `XMD6 NI EN VDD VDD sg13_hv_pmos w=1u l=0.4u` | NI | VDD |
  | ocobpf_vf | `XMD1 B ENB VSS VSS sg13_hv_nmos w=1u l=0.45u` | B | VSS |
  | ocobpf_vf | `XMD2 A EN VDD VDD sg13_hv_pmos w=1u l=0.4u` | A | VDD |
  | ocobpf_vf | `XMD3 S1 EN VDD VDD sg13_hv_pmos w=1u l=0.4u` | S1 | VDD |
  | ocobpf_vf | `XMD4 DP EN VDD VDD sg13_hv_pmos w=1u l=0.4u` | DP | VDD |
  | ocobpf_vf | `XMD5 DN ENB VSS VSS sg13_hv_nmos w=1u l=0.45u` | DN | VSS |

  In the current follower the PMOS mirrors' gates go low and the Z- sink's gate goes high, so the mains
  conduct and hold their cascode nodes at the rails while the cascodes, biased off, stop any current.
  With A low, XMO3 conducts and DN follows P, which turns the bottom mirror's mains on in the same way.
  The voltage follower cannot do this, because its DN diode would then draw current from P, so there
  both outputs are turned off hard and the dummy diodes go to their rails.

  On the schematic core with and without the clamps (throwaway configuration, `signoff sim` of main
  and idd at tt and ff_cold and of startup at ff_cold, with the bench mends in both), the clamps move
  the figures as follows. The gain moves are likely the clamps' off capacitance on the shifter nodes, and the start-up
  moves come from the defined state that the core now starts from.

  | figure, schematic core | tt, without / with | ff_cold, without / with |
  |---|---|---|
  | main, carrier gain r0 / r1 (dB) | -0.092 / -0.167, -0.088 / -0.160 | +0.251 / +0.386, +0.254 / +0.392 |
  | main, f0/2 rejection r0 / r1 (dB) | 14.458 / 14.442, 14.462 / 14.449 | 13.140 / 13.322, 13.143 / 13.329 |
  | idd, r0 / r1 (mA) | 0.6813 / 0.6873, unchanged | 0.6689 / 0.6727, unchanged |
  | startup, core start after EN / P low / P high (us) | not run | 2.99 / 4.15 / 3.44, 3.27 / 3.49 / 3.45 |

- The noise stretch row is missed (145 to 277 uVrms against 150, the clean-clone CI run at commit
  a5faca5). `make noise-sources` breaks it down (`doc/noise-sources.md`, see Noise above), and Rf gives
  under 1 % of the noise power. The rppd's own noise in .noise equals 4kT*R within 0.02 %.
- In the same CI run one operating point of the ac bench fell back to ngspice's transient op, and
  sign-off printed its note. It was an intermediate step of the Itune search in range 0 at ss_hot,
  mismatch seed 2. Newton met a singular matrix on two nodes inside the VCN filter's rppd chain of the
  current follower, which carries no DC current. The search's next step and the final AC's operating
  point converged by gmin stepping, so the placed Itune, Q and gain of that seed come from a regular
  operating point. We have not mended it.
- The clean-clone CI run at commit a5faca5 took 42 min 11 s, over our aim of 30 minutes. The filter's
  rows took 28.5 minutes on 8 cores, and the planted faults 12 minutes more. The run at commit 5ebd5bc,
  with the same benches and figures, took 47 min 5 s (30 and 15 minutes), and the run at commit
  d93f58d 43 min 29 s (29 and 13 minutes). Of those, the no_startup
  fault reruns the startup bench at four corners (5 to 7 minutes each), and sign-off ran them two at a
  time. The 29-minute run of the earlier drawing kept no time for each bench, so we cannot say which
  benches grew. The startup bench's eight transients are held at 20 ns steps (100 ns for the 1 ms
  ramp) and make about 34,000 time points a corner. With 50 ns steps in the four runs that time the
  core's settling and 200 ns in the 1 ms ramp they make about 21,000, but the core's settling times
  then read about 0.1 us later (5.32 against 5.21 us at tt and 5.91 against 5.80 us at ss_cold, a hand
  run of the startup bench, not kept). We kept the finer steps for now.
