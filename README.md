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
 ITUNE -> ocobpf_bias: Itune replica (VC), beta multiplier (VBN, VBP, VCASN, VCASP), start-up, EN
```

The range pin switches C and Cf together by two, so f0 halves at constant Q. Within a range, f0 follows
Itune (5 uA to 50 uA, drawn out of the ITUNE pin). The datasheet is `doc/datasheet.md`, and the design
notes (each failure met and its fix) are `doc/design-notes.md`.

## Results

All figures are from `signoff run signoff/ocobpf.toml` on the schematic (the core is drawn, but this
configuration still simulates the schematic of every block), worst
over the four corners tt, ss_hot, ss_cold and ff_cold unless the row names fewer. The mismatch rows are
20 fixed seeds at tt.

| row | limit | worst | where |
|---|---|---|---|
| f0 at Itune 50 uA, range 0 / range 1 | at least 1.25 / 2.5 MHz | 1.60 / 3.16 MHz | ss_hot |
| f0 at Itune 5 uA, range 0 / range 1 | at most 1.25 / 2.5 MHz | 0.71 / 1.41 MHz | ff_cold |
| carrier gain started by EN, range 0 / 1 | -2 to +1 dB | -0.92 to +0.16 / -1.23 to +0.27 dB | all corners |
| carrier gain started by EN at tt, range 0 / 1 | -2 to +1 dB | -0.21 / -0.35 dB | tt |
| f0/2 tone rejection, range 0 / 1 | at least 10 dB | 13.1 / 13.2 dB | ff_cold |
| Q, range 0 / 1 | 2.5 to 5.0 | 2.89 to 3.87 / 2.93 to 3.75 | all corners |
| Q over 20 seeds, range 0 / 1 | 2.5 to 5.0 | 2.91 to 4.33 / 2.88 to 4.27 | tt |
| gain at f0, range 0 / 1 | -2 to +1 dB | -0.90 to +0.22 / -1.21 to +0.32 dB | all corners |
| ringing, late over early, range 0 / 1 (20 seeds) | at most -40 dB | -154 / -161 dB | tt seeds / ff_cold |
| THD, 100 mV peak, range 0 / 1 | at most -40 dBc | -46.2 / -45.6 dBc | ss_hot / ff_cold |
| f0 shift from 3.3 V to 2.7 V or 3.6 V, range 0 / 1 | within 3 % | -2.67 / -2.84 % | tt, -40 C |
| supply current, Itune placed | at most 2.4 mA | 0.70 mA | tt |
| buffer phase margin into 200 ohm and 5 pF | at least 55 deg | 75.1 deg | ff_cold |
| bias start-up | at most 20 us | 0.12 us | ss_hot |
| core start-up, P started at 0 V and at VDD | at most 20 us | 6.1 us | ss_hot |
| noise over the -3 dB band (stretch) | at most 150 uVrms | 461 uVrms, missed | ss_hot |
| f0 shift from 27 C to -40 C or 125 C (stretch) | within 20 % | -16.1 % | tt |
| least Vds - Vdsat, Itune placed and at 50 uA (own row) | at least 50 mV | 53 mV | ss_cold |
| Re(Zin) of the core at 1.25 / 2.5 MHz (own row) | -270 to 500 ohm | -35 to 191 / -9 to 359 ohm | all corners |
| core settling after RANGE falls (own row) | at most 20 us | 4.0 us | ss_hot |

Not built yet, and listed in `signoff/pending`: the filter's runs on the extracted core, the real-number
SystemVerilog model (so the model's f0 row is not measured), the tuning-loop controller with its bench
and flow, and the planted faults that go with the model and the controller. The noise row is a stretch row and is missed. Its sources have not been
broken down yet.

## Layout

The active-inductor core (`ocobpf_core`: both followers with their mirrors, level shifters, bias devices
and enable inverters, and the core's hold switches) is drawn by `layout/ocobpf_core.tcl` from the kit's
Magic device generators as one flat cell of 20,165 um2 (111.5 um by 183.8 um). Every device, or matched
group of devices, is an island of fingers in its own guard ring, and the islands stand in nine rows.
Sources and drains drop on Metal2 to Metal3 tracks under their row and gates rise to tracks above it.
Short Metal4 links join a net's channels, and the ports run on Metal4 trunks at the right edge, where
they are labelled.

The X-stage pairs of the two followers (XMO3, XMO4) and the units that share a mirror input (XMP1 to
XMP3, XMN1 to XMN3, XMQ1 to XMQ3, XMR1 to XMR3) sit in common-centroid rows with a shorted dummy finger
at each end. For example, XMP1, XMP2 and XMP3 take two fingers at a time in the order ABCCBA ABCCBA.
Some devices are folded differently from the schematic, and netgen merges their fingers back into the
schematic's widths: XMS2 as 2 x 6 um, XMS4 as 8 x 10 um, XMO4 as 4 x 1.5 um and XMS1 as 4 x 1.2 um.
XMS1 is split with XMO4 because it sets the X-stage current against it, and 1.5 um fingers in XMO4
alone lowered the inductance by about a fifth.

Wiring on the level-shifter nodes (A, B, S1) and the mirror inputs adds lag, which drives Re(Zin)
negative. With every net taken to trunks at the side, the 68 fF on the voltage follower's B node alone
moved Re(Zin) at 2.5 MHz by about -250 ohm at tt, so these nets must stay short in any revision.

`signoff run signoff/ocobpf_core.toml` gives the following, Re(Zin) on the extracted core over the four
corners:

| check | result |
|---|---|
| DRC, kit KLayout decks | no errors |
| LVS, netgen | match |
| Re(Zin) at 1.25 MHz, range 0 (-270 to 500 ohm) | -31.9 ohm at ff_cold to 170.5 ohm at ss_cold |
| Re(Zin) at 2.5 MHz, range 1 (-270 to 500 ohm) | -3.2 ohm at ff_cold to 356.8 ohm at ss_cold |
| planted fault, crossed X-stage gates | caught by LVS |

```
make layout        # build/gds/ocobpf_core.gds
make layout-plot   # doc/plots/ocobpf_core.png
```

## Use

The project needs `signoff`, the sign-off command of this workplace, together with ngspice 45 and the
IHP SG13G2 kit under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure stands in `signoff/pending`.

```
make sim     # the main, ac and thd benches at tt, printing their figures
make test    # what CI runs: the measurement tests, then signoff run on signoff/ocobpf.toml
```

`make test` ends by printing `signoff/pending`. A whole run takes about 7 minutes on 8 cores.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block, and the core and top levels |
| `benches/` | ngspice decks, the shared fixture and Itune search, `measure.py` (every judged figure comes from it; the decks print only the placed Itune) and `make_op.py`, which types out `op.sp` |
| `signoff/` | the locked limits (copied unchanged), the configuration and the pending list |
| `layout/` | the Magic script that draws the core, and its plot script |
| `tests/` | tests of `measure.py`; `tests/faults/` holds the planted faults |
| `doc/` | datasheet, design notes, review table and plots |
