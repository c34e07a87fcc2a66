# Tuning-loop controller layout

The tuning-loop controller (`ocobpf_tune`, in `rtl/ocobpf_tune.sv`) is a small synchronous block of 64
flip-flops on a 40 MHz clock. It goes from RTL to a routed GDS through the stock OpenROAD-flow-scripts
in `$FLOW_HOME` on the ihp-sg13g2 platform, driven by one script, `flow/ctrl_flow.sh`. The script runs the
flow, checks the routed layout, times it at the slow and fast corners and prints three figures, which
the specification's rows logic_routed, logic_setup and logic_hold read. Sign-off runs it as the command
bench `ctrl_flow`, which has no analog corner because the flow sets its own.

The script always runs the RTL that is in `rtl/`, in a fresh run folder, and it stops with an error when
`$FLOW_HOME` is not set or has no ihp-sg13g2 platform, when the flow fails or leaves no final layout, or
when a check or a timing report can't be read.

## Flow settings

The settings are in `flow/config.mk` and the constraints in `flow/ocobpf_tune.sdc`.

| setting | value |
|---|---|
| platform | ihp-sg13g2, synthesis through slang (`SYNTH_HDL_FRONTEND`) |
| clock | `clk`, 25 ns (40 MHz) |
| input and output delay | 5 ns (20 % of the period), inputs driven by sg13g2_buf_4, outputs loaded with 10 fF |
| corners (`CORNERS`) | slow (sg13g2_stdcell_slow_1p08V_125C), fast (sg13g2_stdcell_fast_1p32V_m40C) |
| `HOLD_SLACK_MARGIN` | 0.15 ns |
| `DIE_AREA`, `CORE_AREA` | 0 0 180 180, 20 20 160 160 (um) |
| `PLACE_DENSITY` | 0.5 |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 50 um |
| `MAKE_TRACKS` | `flow/tracks.tcl`: pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| `FASTROUTE_TCL` | `flow/fastroute.tcl`: Metal2 to Metal5, layer adjustment 0.3 |
| `FILL_CELLS` | sg13g2_fill_1, sg13g2_fill_2 |
| `OR_SEED` | 17 |
| `NUM_CORES` | 3 (the script allows at most 4) |

A few of these are not the platform's defaults. The die is set by the platform's power ring, which needs
a core of at least 100 um placed 20 um inside the die, rather than by the logic. The platform's routing tracks miss the standard cells' grid, so we lay our own. Decap
cells break rule M1.b of the kit, so the gaps are filled with fill cells alone. Liberty limits every
pin to a fanout of 8, the clock tree included. With a buffer every 100 um the tree builder hung all 16
leaf buffers on the root buffer, which the flow's final report flagged. At 50 um the root drives four
buffers, and so does every other clock buffer (21 in all).

Both corners are repaired by the flow in one session, with the hold margin above. The script then
times the routed netlist again with one corner loaded at a time (`flow/slack.tcl` in OpenSTA): that
corner's Liberty, the committed SDC with propagated clocks, the flow's parasitics of the routed layout
(`6_final.spef`, from OpenRCX with the platform's rules) and a 5 % derate, early and late, on cells and
nets. Both corners use the same nominal parasitics, since the platform has one set of extraction rules.
`rst_n` is timed like the other inputs, through recovery and removal checks against the 5 ns input
delay, so the controller expects its reset to be released in step with `clk`. The other inputs (`en`,
`start`, `range`, `sign`) pass through two-flop synchronisers.

The violations figure adds four counts on the final layout, each from `flow/route_checks.tcl`: the
detailed router's DRC check (`drt::check_drc`), OpenROAD's antenna check (`check_antennas`), signal nets
with no wire, and nets with a pin that no wire reaches.

## Results

All figures below come from one run of
`signoff sim signoff/ocobpf.toml ctrl_flow --out build/sim/ctrl_flow`, which runs `flow/ctrl_flow.sh`.
The slacks are from the extracted routed layout. Area and cell counts are from the flow's final report
(`6_report.json` in the run folder). The run took 1 min 57 s of wall time on 3 cores, with other work
on the machine.

| figure | value |
|---|---|
| die | 180 um x 180 um (32,400 um2) |
| core | 140 um x 140 um drawn, 19,008 um2 in rows |
| cell area | 7,644 um2, without fill cells |
| utilisation | 40.2 % of the core |
| cells | 460: 64 flip-flops, 21 clock buffers, 55 buffers from port buffering and repair, 19 inverters, 301 other logic cells |
| fill cells | 3,214 |

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| slow (1.08 V, 125 C) | 18.784 | 0.382 |
| fast (1.32 V, -40 C) | 19.498 | 0.159 |
| worst (rows logic_setup and logic_hold, at least 0) | 18.784 | 0.159 |

At both corners the worst setup path is the reset's recovery check at `low_code[3]`, and the worst path
from a register ends at the output `code[4]` (18.990 ns at the slow corner). Both are port paths, which
lose 5 ns to the port delay. The worst hold path is a flip-flop's output straight into the next one's
input, from `range_sync[1]` to `range_last`.

| check on the final layout | count |
|---|---|
| router DRC | 0 |
| antenna | 0 |
| unrouted nets | 0 |
| open nets | 0 |
| violations (row logic_routed, at most 0) | 0 |

The flow's final report of the same run shows no slew, capacitance or fanout violation.

![ocobpf_tune](plots/ocobpf_tune.png)

The plot shows the final GDS of that run with diffusion, poly, every metal and the vias. It is drawn by
`klayout -zz -r flow/layout_plot.py -rd gds=GDS -rd png=doc/plots/ocobpf_tune.png`, where GDS is
`results/ihp-sg13g2/ocobpf_tune/base/6_final.gds` under the run folder. The power ring on TopMetal1 and
TopMetal2 surrounds the core, and the rows not taken by logic hold fill cells.

## What is not run

LVS is not run. As installed, the flow's `make lvs` fails to check anything on ihp-sg13g2: the platform
names no LVS deck, so the target writes "LVS not supported on this platform" into `6_lvs.lvsdb` and
exits 0. The script leaves it out, and the GDS is not compared with the netlist.

The kit's KLayout DRC deck is not part of the bench either. The flow's `make drc` (deck
`sg13g2_minimal.lydrc`), run once by hand in the run folder above, reports 15 errors, one for each
density rule over the whole block: AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to
M5Fil.h/k, TM1.c/d and TM2.c/d. The block carries no metal, active or poly fill of its own.

No gate-level simulation and no equivalence check of the routed netlist are run. The controller's
behaviour is checked on the RTL by the bench `ctrl_sim`.
