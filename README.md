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
                                  P -- C (cbank, series rppd)
 ITUNE -> ocobpf_bias: Itune replica (VC), cascode biases from Itune copies (VCASN, VCASP),
          beta multiplier (VBN, VBP), start-up, EN
```

The range pin switches C and Cf together by two, so f0 halves at constant Q. Within a range, f0 follows
Itune (5 uA to 50 uA, drawn out of the ITUNE pin). The datasheet is `doc/datasheet.md`, the design notes
(each failure met and its fix) are `doc/design-notes.md`, and the design review table is
`doc/design_review.rst`.

## Results

RESULTS_TABLE

## Layout

LAYOUT_TEXT

## Use

The project needs `signoff`, the project's sign-off command, together with ngspice 45, Magic, netgen,
KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure stands in `signoff/pending`, which `make test` prints at the end.

```
make layout        # build/gds/ocobpf_core.gds from layout/ocobpf_core.tcl
make rules         # our own LU.b and wide-metal spacing check on that GDS
make sim           # the main, ac and thd benches at tt, printing their figures
make test          # what CI runs: unit tests, layout, rules, then signoff run on both configurations
make crossings     # each block's shortest bench at eight crossings of the operating range (doc/crossings.md)
make layout-plot   # doc/plots/ocobpf_core.png
```

`make test` prints the ngspice analysis time of every bench and takes about RUN_MINUTES minutes on 8 cores.
`make crossings` is not part of CI. It writes `doc/crossings.md`, and it exits with an error while any
crossing misses a row.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the core and top levels |
| `benches/` | ngspice decks, the shared fixture and Itune search, `measure.py` (every judged figure comes from it), `op_run.py` (the op bench, which writes its deck from the netlist that sign-off supplies), and the crossings configuration with its table script |
| `signoff/` | the locked limits (copied unchanged), both configurations and the pending list |
| `layout/` | the Magic script that draws the core, the EXTBlock step, our own rule check and the plot script |
| `tests/` | tests of our own scripts; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `doc/` | datasheet, design notes, review table, crossing record and plots |
