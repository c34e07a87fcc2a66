# ocobpf

ocobpf is a tunable second-order band-pass filter for the analog front end of a microcontroller, on IHP
SG13G2 with the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos), rppd resistors and cap_cmim capacitors. It
sits ahead of the ADC and picks the 1.25 MHz or 2.5 MHz carrier of an ultrasonic or inductive proximity
sensor, with a Q near 3.5 and no off-chip inductor. The inductor is the grounded active inductor of
Alpaslan and Yuce ("New CMOS based current follower and its applications to inductor simulator and
band-pass filter", sections 2 and 3): a dual-output current follower and a voltage follower around one
grounded capacitor C. Both followers have complementary (class-AB) X stages, so Rx = 1/(gmn + gmp), and
Itune sets their idle current and so f0.

```
 VIN --[Rf 40k rppd]--+-- T ----------------------------------[ocobpf_buf]-- OUT --200R--5pF (ADC)
                      |            |             |
                 Cf (cbank)     VF.Y          CF.Z+          Zin(T) = s*C*Rx1*Rx2
                      |            |             |
                    RANGE       VF.X ----+---- CF.X ---- CF.Z- (x2)
                                         |
                                  P -- C (cbank, series triode from an Itune copy)
 ITUNE -> ocobpf_bias: Itune replica (VC), cascode biases from Itune copies (VCASN, VCASP),
          beta multiplier (VBN, VBP), start-up, EN

 self-tuned (AUTO high): CLK -> ocobpf_tune (VDDD) -> ocobpf_lvl -> code -> ocobpf_dac -> ITUNE
                         ref, tune_mode -> ocobpf_input: VIN side of Rf to VREF +/- VDD/60
                         OUT -> ocobpf_cmp (against its own mean, latched on ref) -> sign -> ocobpf_lvl
```

The range pin switches C and Cf together by two, so f0 halves at constant Q. Within a range, f0 follows
Itune: drawn out of the ITUNE pin (5 uA to 50 uA) with AUTO low, or sunk by a 6-bit DAC whose code the
tuning loop sets with AUTO high, so that f0 locks to the microcontroller's 40 MHz clock. The datasheet is `doc/datasheet.md`, the design notes
(each failure met and its fix) are `doc/design-notes.md`, the design review table is
`doc/design_review.rst`, and the tuning-loop controller's flow and layout are described in
`doc/controller-layout.md`.

## Results

Every row of the filter runs with all five leaf blocks (core, banks, bias, buffer and Rf) extracted from
their drawn layouts. Figures are from the clean-clone CI run of `.ci/run` at commit 2461059
(`signoff run signoff/ocobpf.toml`, SIGNOFF PASS), worst over the four corners tt, ss_hot, ss_cold and
ff_cold unless the row names fewer. The locked mismatch rows are 20 fixed seeds at tt, and our own rows
add 20 seeds at ss_hot and ff_cold. The clean-clone CI run at commit a9e5cce, with all eight leaf blocks
drawn and extracted and AUTO low, also ends in SIGNOFF PASS for the filter (43 of 43 rows); the table
below has not been refreshed from it, except that the main bench there reads the same carrier gain and
rejection at all four corners within 0.01 dB (design notes, Open notes).

| row | limit | worst | where |
|---|---|---|---|
| f0 at Itune 50 uA, range 0 / range 1 | at least 1.25 / 2.5 MHz | 1.49 / 2.87 MHz | ss_hot |
| f0 at Itune 5 uA, range 0 / range 1 | at most 1.25 / 2.5 MHz | 0.70 / 1.35 MHz | ff_cold |
| carrier gain started by EN, range 0 / 1 | -2 to +1 dB | -0.91 to -0.21 / -0.65 to -0.11 dB | all corners |
| carrier gain started by EN at tt, range 0 / 1 | -2 to +1 dB | -0.45 / -0.35 dB | tt |
| f0/2 tone rejection, range 0 / 1 | at least 10 dB | 12.9 / 13.2 dB | ff_cold |
| Q, range 0 / 1 | 2.5 to 5.0 | 2.84 to 3.96 / 2.94 to 4.19 | all corners |
| Q over 20 seeds at tt, range 0 / 1 | 2.5 to 5.0 | 3.27 to 3.71 / 3.39 to 3.83 | tt |
| gain at f0, range 0 / 1 | -2 to +1 dB | -0.90 to -0.15 / -0.62 to -0.06 dB | all corners |
| ringing, late over early, range 0 / 1 | at most -40 dB | -140 / -130 dB | tt |
| the same over 20 seeds at tt, range 0 / 1 | at most -40 dB | -141 / -145 dB | tt seeds |
| THD, 100 mV peak, range 0 / 1 | at most -40 dBc | -46.1 / -45.7 dBc | tt |
| f0 shift from 3.3 V to 2.7 V or 3.6 V, fixed Itune placed on the carrier at 3.3 V and held, range 0 / 1 | within 3 % | -2.81 / -2.92 % | tt, -40 C |
| supply current, Itune placed | at most 2.4 mA | 0.75 mA | tt |
| buffer phase margin into 200 ohm and 5 pF | at least 55 deg | 74.0 deg | ff_cold |
| bias start-up | at most 20 us | 0.14 us | ss_hot |
| core start-up, P started at 0 V and at VDD | at most 20 us | 6.2 us | ss_hot |
| noise over the -3 dB band (stretch) | at most 150 uVrms | 274 uVrms, missed | ss_hot |
| f0 shift from 27 C to -40 C or 125 C (stretch) | within 20 % | -16.1 % | tt |
| least Vds - Vdsat, Itune placed and at 50 uA (own row) | at least 50 mV | 70.1 mV | ss_hot |
| the same with tt and ff devices at 125 C and 2.7 V (own row) | at least 50 mV | 83.6 mV | ff, 125 C, 2.7 V |
| Q over 20 seeds at ss_hot and ff_cold, range 0 / 1 (own row) | 2.5 to 5.0 | 2.69 to 4.17 / 2.79 to 4.41 | ff_cold (low), ss_hot (high) |
| gain at f0 over 20 seeds at ss_hot and ff_cold, range 0 / 1 (own row) | -2 to +1 dB | -1.25 to +0.85 / -0.99 to +0.93 dB | ss_hot (low), ff_cold (high) |
| Re(Zin) of the core at 1.25 / 2.5 MHz (own row) | -270 to 500 ohm | +60.9 to +194.2 / +31.7 to +183.1 ohm | all corners |
| core settling after RANGE falls (own row) | at most 20 us | 6.0 us | ss_hot |

Every locked row and every row of our own is met. The noise row is a stretch row and is missed at every
corner but ff_cold in range 0 (145 uVrms). `make noise-sources` breaks it down by source
(`doc/noise-sources.md`, run on the drawing with the core alone extracted): the current follower's
mirrors with their degeneration resistors and its level shifters give about three quarters of the noise
power, since the shifters' bias is filtered. It stands in `signoff/pending` with the spread of the
inductor's series loss over seeds, which misses our own budget at tt and ff_cold, and with the tuning
loop's transistor-level front. Elsewhere in the 5 uA to 50 uA span, or from an Itune sink that is not
cascoded, the supply row's shift is larger (datasheet, Characteristics).

Drawing the banks, the bias, the buffer and Rf moved the filter's figures little. Over the seeds at
ff_cold the lowest Q rose from 2.64 to 2.69 (range 0) and from 2.70 to 2.79 (range 1), and the highest
gain at f0 from +0.74 to +0.85 dB and from +0.81 to +0.93 dB (the clean-clone runs at d93f58d, core alone
extracted, and at 2461059). The design notes give the figures before and after, row by row.

Each block's own configuration ends in SIGNOFF PASS in the same run, with these rows on the extracted
block alone:

| configuration | row | limit | worst | where |
|---|---|---|---|---|
| `ocobpf_core` | Re(Zin) of the core at 1.25 / 2.5 MHz | -270 to 500 ohm | +62.5 to +197.3 / +44.1 to +195.7 ohm | all corners |
| `ocobpf_cbank` | C and Cf in range 0 over range 1, deviation from two | at most 1 % | 0.97 % | ss_hot |
| `ocobpf_bias` | start-up of the bias alone | at most 20 us | 0.15 us | ss_hot |
| `ocobpf_buf` | phase margin of the buffer alone into 200 ohm and 5 pF | at least 55 deg | 74.0 deg | ff_cold |
| `ocobpf_input` | Rf against the kit's rppd of the same bars | within 1 % | 2e-6 % | all corners |

## Model and tuning loop

`model/ocobpf_biquad.sv` is a real-number SystemVerilog model of the filter, built around the drawn
core's two-port between T and P. The command bench `model` extracts its parameters at each corner from
block runs of the extracted core, the banks and the buffer, and compares its f0 with an AC run of the
whole filter. The C bank's series triode follows Itune, so the bench measures the bank at every Itune
point of the model's tables, and the model interpolates the bank's series R and C as it does the core's
figures. `rtl/ocobpf_tune.sv` is the tuning-loop controller, which locks f0 to the microcontroller's
clock through the DAC's code. Its front end is on transistors: the reference switch and divider in
`ocobpf_input`, the comparator `ocobpf_cmp`, the DAC `ocobpf_dac` and the level shifters `ocobpf_lvl`.
The command benches `lock_r0` and `lock_r1` (configuration `signoff/ocobpf_lock.toml`, which CI starts
beside the filter's since its two runs are the longest) run the whole filter with the controller in Icarus through
d_cosim, from a VDD ramp, and measure f0 at the locked code in an AC run. With every block drawn, range 0
locks at tt and range 1 still stops in ngspice at an edge of the reference (`doc/controller.md`). The
controller's testbench runs it around
the model with the transistor DAC's law at all four corners, and the stock OpenROAD flow takes it to a
routed layout on ihp-sg13g2. The controller is described in `doc/controller.md` and its layout in
`doc/controller-layout.md`.

| row | limit | worst | where |
|---|---|---|---|
| model f0 against the transistors, both ranges, 5 to 50 uA | within 3 % | +0.74 % | ss_hot |
| model Q against the transistors, the same 16 points | | -1.57 % | ff_cold |
| model gain at f0 against the transistors, the same points | | -0.11 dB | ss_cold |
| controller testbench failures (`ctrl_sim`) | 0 | 0 | model, four corners |
| outputs unknown after reset, in Icarus | 0 | 0 | model, four corners |
| DRC, routing and antenna violations after the stock flow | 0 | 0 | routed |
| setup slack, slow and fast corners, 5 % derate | at least 0 ns | 18.78 ns | slow |
| hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.159 ns | fast |

The model rows come from `signoff sim signoff/ocobpf.toml model --corner C --samples 0` at each of the
four corners (all five blocks extracted, commit 2e9db37, run by `make model-params`), the bench that also
makes the parameter files, and the clean-clone CI run reads the same figures.

## Layout

The active-inductor core (`ocobpf_core`: both followers with their mirrors, degeneration resistors,
level shifters, bias devices with their VCN filters, enable inverters and power-down clamps, and the core's
hold switches) is drawn by `layout/ocobpf_core.tcl` from the kit's Magic device generators as one flat cell
of 35,556 um2 (172.5 um by 206.1 um). Every device, or matched group of devices, is an island of fingers in
its own guard ring, and the islands stand in nine rows, each centred on the widest. The two shifter rows
are centred on their X group instead. Sources and drains drop on Metal2 to Metal3 tracks under their row
and gates rise to tracks above it. Short Metal4 links join a net's channels, and the ports run on Metal4
trunks at the right edge, where they are labelled. Magic writes the rppd
resistors without their EXTBlock layer, so `layout/add_extblock.py` adds it to the GDS.

![ocobpf_core](doc/plots/ocobpf_core.png)

The X-stage pairs of the two followers (XMO3, XMO4) and the units that share a mirror input (XMP1 to
XMP3, XMN1 to XMN3, XMQ1 to XMQ3, XMR1 to XMR3) sit in common-centroid rows with a shorted dummy finger
at each end. For example, XMP1, XMP2 and XMP3 take two fingers at a time in the order ABCCBA ABCCBA.
Each mirror unit has its own rppd in its source, so the diffusion is broken wherever the unit changes,
and the resistors of a group stand side by side with the input unit's in the middle. Every device has
the schematic's finger count. Narrow fingers move the hv devices' threshold: XMO4 and XMS1 first drawn
as 1.5 um and 1.2 um fingers cost 10 dB of THD. The level shifters flank the X pairs in the same two
rows, XMS1 and XMS3 beside the XMO4 group and XMS5, XMS2 and XMS4 outward from the XMO3 group.

The bottom mirror's units (XMN1 to XMN3 of the current follower and the voltage follower's dummy load
XMN1) are 30u/1u devices of eight 3.75 um fingers, and their group takes the XMP group's order. This
widens the bottom mirror row from 95.7 um to 129.2 um. It still fits within the XMP row (152.8 um), which
sets the core's width, so the core keeps its outline and area.

Each follower's VCN filter is one resistor island of its ten rppd bars (XRF1 to XRF10), strapped in
series on Metal2 at alternate ends, at the end of the bias row next to XMB2. Its capacitor (XCF, a
52 um by 52 um cap_cmim from the kit's generator) lies over the two lowest mirror rows. Our own wiring
stops at Metal4, so the plates need no room of their own. The bottom plates (Metal5, VSS) share a Metal5
strap to the VSS trunk, and a TopMetal1 tab takes each top plate past the edge of its bottom plate, where
TopVia1 and Via4 drop it onto the VCNF link. LVS extracts each one as a 52u x 52u cap_cmim from VCNF to
VSS of its follower. The filters make the bias row taller, so the core is 6.5 um taller and 1,120 um2
(3.5 %) larger than before them.

The eleven power-down clamps (XMD1 to XMD6 of the current follower, XMD1 to XMD5 of the voltage
follower) are single-finger islands, each beside a device that carries the node it clamps, so that its
drain drops onto a track that the node already has. The clamps of A and S1 share one island in each
follower, between XMS3 and XMS1 in the NMOS shifter row, with the A drain towards XMS3. The B clamps stand
at the two ends of the PMOS shifter row, next to the end columns of XMS4, which are B. The DP, DN, PI and NI
clamps stand beside XMO4, the dummy load XMN1, XMN3C and XMP3C, except the voltage follower's DP clamp,
which stands at the end of the NMOS shifter row under the DP track. The B clamps make the PMOS shifter row
the widest, and the enable tracks add to the channels, so the core is 6.3 um wider and 5.6 um taller than
before the clamps, and 2,236 um2 (6.7 %) larger.

| clamp | node | kind, gate | row | beside |
|---|---|---|---|---|
| cf.XMD1 | B | NMOS, ENB | PMOS shifters | cf.XMS4, left end |
| cf.XMD2, cf.XMD3 | A, S1 | NMOS, ENB | NMOS shifters | between cf.XMS3 and cf.XMS1 |
| cf.XMD4 | DP | NMOS, ENB | NMOS shifters | X group (XMO4) |
| cf.XMD5 | PI | NMOS, ENB | bottom mirror | cf.XMN3C |
| cf.XMD6 | NI | PMOS, EN | top mirror | cf.XMP3C |
| vf.XMD1 | B | NMOS, ENB | PMOS shifters | vf.XMS4, right end |
| vf.XMD2, vf.XMD3 | A, S1 | PMOS, EN | NMOS shifters | between vf.XMS1 and vf.XMS3 |
| vf.XMD4 | DP | PMOS, EN | NMOS shifters | right end, under the DP track |
| vf.XMD5 | DN | NMOS, ENB | bottom mirror | vf.XMN1 |

Wiring on the level-shifter nodes (A, B, S1) and the mirror inputs adds lag, which drives Re(Zin)
negative. In an earlier drawing that took every net to trunks at the side, the 68 fF on the voltage
follower's B node alone moved Re(Zin) at 2.5 MHz by about -250 ohm at tt (core bench on the extracted
core), so these nets stay short, and the VCN, VCNF and enable links keep 4 um away from theirs. In
both channels of a row, A, B and S1 take the tracks nearest the devices, which keeps their many drain
and gate stubs short, and the enable nets take the outermost gate tracks. The table gives the wiring
in the extracted netlist of the sign-off run below, and in the same Magic extraction of the drawing
before the clamps (commit c90430a), where the tracks stood in the order in which their nets first
appear in the row. A, B and S1 of both followers carry 262.7 fF in all, against 279.0 fF before.

| wiring (fF) | current follower, before clamps | current follower, now | voltage follower, before clamps | voltage follower, now |
|---|---|---|---|---|
| A | 66.6 | 57.8 | 56.2 | 55.2 |
| B | 59.3 | 52.9 | 47.2 | 47.3 |
| S1 | 26.8 | 25.0 | 22.9 | 24.5 |
| DN | 65.6 | 65.4 | 30.7 | 32.7 |

With the 15u/0.5u units of the bottom mirror, the same extraction, run by hand on the drawing of commit
394e5d8, gave 41.1 and 23.1 fF on DN. The rise to the 30u/1u units comes from the gate track over twice
the fingers and from their gate contacts, and it is small next to the gates' own capacitance, which grew
fourfold with their area.

`signoff run signoff/ocobpf_core.toml -j 2` on the drawing of commit e189569 ends in SIGNOFF PASS, and so
do the clean-clone CI runs at commits d93f58d and 2461059, whose core rows read the same figures (the
latter with the bias, bank and buffer in the core's decks still from their schematics). It
finds no DRC error in the kit's KLayout decks and an LVS match in netgen, and LVS catches the planted
layout fault (`tests/faults/crossed_x_gates.patch`, the two followers' XMO4 units given each other's
gate net). Its rows read Re(Zin) of the extracted core with its C bank at the carrier, and the core
testbench places Itune on that carrier itself before each reading, with the same search as the filter's
testbenches. The table gives the placed Itune and Re(Zin) as the testbench printed them. The same decks on
the drawing before the clamps (commit c90430a, `signoff run signoff/ocobpf_core.toml --only spec -j 2`,
run by hand) read within 2 ohm of these figures at every corner in both ranges, so the clamps' own
capacitance and the lower wiring on A, B and S1 roughly cancel. Both read 23 to 33 ohm higher at 2.5 MHz
than the run on commit 40d9ed1, because the C units' series elements have moved since then. The
schematic core was not run in these decks after the clamps were added.

| extracted core, limit -270 to 500 ohm | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Itune placed for 1.25 MHz, range 0 | 19.25 uA | 33.71 uA | 20.48 uA | 12.44 uA |
| Re(Zin) at 1.25 MHz, range 0 | 132.5 ohm | 197.3 ohm | 183.8 ohm | 62.5 ohm |
| Itune placed for 2.5 MHz, range 1 | 20.17 uA | 35.76 uA | 21.59 uA | 13.04 uA |
| Re(Zin) at 2.5 MHz, range 1 | 133.9 ohm | 189.4 ohm | 195.8 ohm | 44.1 ohm |

### The other blocks

The bias, the capacitor banks, the buffer, the input block, the DAC, the level shifters and the
comparator are drawn in the same way, each by its own script (`layout/ocobpf_<block>.tcl`). The scripts share the drawing
helpers in `layout/lib.tcl` and the row placement and routing in `layout/rows.tcl`, and each block has
its own configuration of kind analog, `signoff/ocobpf_<block>.toml`, with DRC, LVS and rows of our own on
the block alone.

| block | size (um) | area (um2) | drawing | own rows |
|---|---|---|---|---|
| ocobpf_cbank | 669.9 x 161.9 | 108,450 | C in a 2 x 6 and Cf in a 2 x 4 common-centroid array of fixed and switched units, each in a ring of 8 um dummy strips, with the switches, keepers, series triodes, their gate diode and its hold capacitor in a column between them | `cbank_range_ratio`: C and Cf in range 0 over range 1 within 1 % of two |
| ocobpf_bias | 126.1 x 102.5 | 12,918 | the beta multiplier's K = 4 pair and its PMOS mirrors in common centroid with dummies, and the replica with its two copies on VC in one island of one finger | `bias_alone_startup`: start-up of the bias alone within 20 us |
| ocobpf_buf | 102.6 x 71.3 | 7,312 | the input pair and the mirror in common centroid, the Miller capacitor and zero resistor beside the output stage | `buffer_alone_phase_margin`: at least 55 deg into 200 ohm and 5 pF |
| ocobpf_input | 76.3 x 112.8 | 8,601 | Rf as one serpentine of six rppd bars strapped on Metal2, the switches and their drive in two rows, the divider's ten bars interleaved on one centre | `rf_drawn`, `input_switch` (at most 1 % of Rf), `reference_amplitude` (within 10 % of VDD/60), `reference_mean` (within 2.5 mV of VREF) |
| ocobpf_dac | 223.0 x 196.5 | 43,727 | each mirror in six rows of unit fingers, the diode's in the middle, dummies at the ends | `dac_monotonic`, `dac_step` (at most 4 %), `dac_low` and `dac_high` (the span), `dac_off` |
| ocobpf_lvl | 117.2 x 227.7 | 26,692 | one up-shifter's row repeated, two to a row, above the detectors and the down-shifters; thin-oxide devices on VDDD in their own rings | `lvl_delay_ns` (at most 6.25 ns), `lvl_static_na`, `lvl_undefined`, `vgood_on_v` (at most 2.65 V) |
| ocobpf_cmp | 123.3 x 142.9 | 17,614 | the preamplifier's pair, cascodes and loads and the latch's inputs and cross-coupled pairs interdigitated with dummies on shared sources, the latch in two mirrored islands with balanced tracks, the mean's rhigh bars and capacitor on the left with MEAN on its own trunk | `cmp_offset` (3 sigma within 2.5 mV), `cmp_aperture`, `cmp_decision`, `cmp_decision_time` |

![ocobpf_cbank](doc/plots/ocobpf_cbank.png)

`make rules` measures two of the kit's rules on the GDS with our own script, LU.b (every N+ area outside
a well within 20 um of a substrate tie) and the wide-metal spacing of Metal1 to Metal5 and TopMetal2. It
finds no violation on any of the drawn blocks.

## Use

The project needs `signoff`, the project's sign-off command, together with ngspice 45, Magic, netgen,
KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME` and the IHP SG13G2
kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands in `signoff/pending`, which `make test` prints at the end.

```
make layout        # every drawn block's GDS in build/gds, from its script in layout/
make rules         # our own LU.b and wide-metal spacing check on each GDS
make sim           # the main, ac and thd benches at tt, printing their figures
make test          # what CI runs: unit tests, layout, rules, then signoff run on every configuration
make crossings     # each block's shortest bench at eight crossings of the operating range (doc/crossings.md)
make layout-plot   # doc/plots/ocobpf_<block>.png for every drawn block
make model-params  # the model's parameter files in model/params, from the model bench at four corners
make model-thd     # the model's THD against amplitude, beside the thd bench of the last whole sign-off
                   # or of the runs in THD_RUNS (doc/model-thd.md)
make model-tuning  # the model's f0 at every tuning code (doc/model-tuning.md)
make noise-sources # the noise row broken down by source (doc/noise-sources.md)
make dac-law       # the transistor DAC's law at each corner, for the controller's testbench (model/params)
make lock-corners  # the lock bench at all four corners, into doc/controller.md
make lock-cases    # the self-tuned mode's user sequences at tt, into doc/controller.md
```

Each block also has its own targets (`make layout-ocobpf_cbank`, `make rules-ocobpf_cbank`,
`make plot-ocobpf_cbank`). `make test` prints the wall time of every sign-off configuration and the
ngspice analysis time of every bench. The clean-clone CI run at commit 2461059 took 42 min 27 s on
8 cores, of which the filter's configuration took 42 min 6 s and the five block configurations, run
beside it, 7 min 55 s in all. The filter's rows take 40.6 minutes of that and its planted faults 1.5
minutes. An earlier run of the same checks at commit 992a7b0, with the startup bench on KLU and no other
work on the machine, took 36 min 40 s.
This step's first clean-clone CI run (commit e62abf2) showed three faults, each mended after it: the
planted reference slip stopped its bench instead of failing the row, some of the comparator's offset runs
stopped on KLU, and the model bench's whole-filter operating point failed at ss_cold and ff_cold on the
comparator's floating nodes while AUTO was low. The block configurations took 114 s (bias) to 1,447 s
(comparator) in that run; the whole run had not finished when this was written. The second (commit
786f0de) took 8,013 s. Every block configuration ended in SIGNOFF PASS, and the filter's failed: the main
and idd benches lost the whole filter's operating point, and both lock benches stopped at an edge of the
reference (design notes, Open notes and Self-tuned mode). After it, the Itune search and the
comparator's offset bisection took fewer operating points, the idd bench moved to Sparse, and
the lock benches moved to a configuration of their own that CI starts at once beside the filter's. The
third (commit 2c2b09b) took 5,140 s: the filter's configuration 5,102 s and the lock's 5,051 s, beside
it, with four scratch runs on the same cores for most of it. Every block configuration ended in SIGNOFF
PASS; the filter's failed at ss_cold only, where the main bench lost range 1's operating point and the
startup bench passed its time-out, and the lock's stayed open on range 1's rows. The main deck now starts
its transients from rest, VDD included, and the startup bench has 90 minutes (design notes, Open notes).
A run at commit 7f7edd1, with VDD already up at the start, was stopped after 26 minutes once the main
bench's first step had failed at ff_cold. The fourth (commit a9e5cce) took 4,858 s on 8 cores with
nothing else on the machine: the filter's configuration 4,563 s, ending in SIGNOFF PASS (43 of 43 rows;
the stretch noise row missed), the lock's 4,821 s beside it, ending in SIGNOFF OPEN on range 1's three
rows (range 0 locked on code 25 at -0.21 % from the carrier, DONE at 111.9 us), and the block
configurations 14 s (buffer) to 2,607 s (comparator), each in SIGNOFF PASS. The lock bench took
4,801 s of ngspice analysis time in range 0 and 484 s in range 1 before its stop; the ac bench 7,155 s
over its 64 runs and the ring bench 6,311 s over 24. `make test` prints "0.0 s in 0 runs" for a
command bench whose logs hold no "Total analysis time" line (the comparator's, the input's rf, the
controller's flow and testbench), which is not a time of zero.
`make crossings` is not part of CI. It writes `doc/crossings.md`, and it exits with an error while any
crossing misses a row.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the core and top levels |
| `benches/` | ngspice decks, the shared fixture and Itune search, `measure.py` (every deck bench's figures come from it), `op_run.py` (the op bench, which writes its deck from the netlist that sign-off supplies), the model bench with its parameter extraction (`model_run.py`, `model_params.py`), the model's sweeps (`model_sweeps.py`), the noise breakdown, `ctrl_sim.py`, the lock bench (`lock_run.py`, `lock_cosim.sv`) with its user sequences (`lock_cases.toml`) and their record (`lock_record.py`), the DAC law's copier (`dac_law.py`), and the crossings configuration with its table script |
| `signoff/` | the locked limits (copied unchanged), one configuration per leaf block, one for the filter and one for its self-tuned lock, and the pending list |
| `layout/` | one Magic script per drawn block, the shared drawing and row procedures (`lib.tcl`, `rows.tcl`), the EXTBlock step, our own rule check and the plot script |
| `model/` | the real-number model, its Icarus benches for the model bench and the sweeps, and the parameter files of the four corners (generated) |
| `rtl/` | the tuning-loop controller and its testbench around the model |
| `flow/` | the tuning-loop controller's stock OpenROAD flow (`ctrl_flow.sh`), its settings, constraints, checks and layout plot script |
| `tests/` | tests of our own scripts; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `doc/` | datasheet, design notes, review table, crossing record, the controller's layout and plots |
