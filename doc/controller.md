# Tuning-loop controller

The controller (`rtl/ocobpf_tune.sv`) places f0 of the filter on the carrier by choosing the 6-bit code
of the Itune DAC. It runs off the microcontroller's 40 MHz clock, divides a reference from it, lets the
filter ring on a square wave at that reference, and reads on which side of the reference f0 lies from
the sign of OUT at the instant of each rising edge. It walks the code upward from the bottom until that
sign turns, then holds the last code that read negative. Its front end is on transistors: the input
block switches the filter's input to the reference, the comparator (`ocobpf_cmp`) reads OUT against its
own mean, the DAC (`ocobpf_dac`) sinks Itune, and the level shifters (`ocobpf_lvl`) carry every signal
between the controller's 1.2 V supply VDDD and VDD. The controller itself runs in Icarus, inside ngspice
through d_cosim in the lock bench, and around the real-number model in ctrl_sim.

## Operation

**Modes.** AUTO selects the mode. With AUTO low the filter takes Itune from the ITUNE pin exactly as
before, the controller sees `en` low and parks, and the level shifters hold TUNE, REF, PRE and the DAC off
in the VDD domain whatever VDDD does. With AUTO high the controller's `en` is EN and AUTO and VGOOD, the
VDD-good flag of the level-shifter block, which rises once the bias runs and VDD has passed 2.36 to
2.56 V (by corner, schematic). A slow VDD ramp therefore cannot run a search below the operating range,
and the start-up wait counts from that flag.

**Reference and strobe.** In range 0 `ref` is clk/32 (1.25 MHz) and in range 1 it is clk/16 (2.5 MHz),
each with a 50% duty cycle. While `tune_mode` is high the input block disconnects VIN and drives the
filter's side of Rf from a divider tap at VREF + VDD/60 while `ref` is high and VREF - VDD/60 while it is
low. The comparator compares OUT with its own low-passed mean rather than with VREF, so the DC offsets of
the followers and the buffer drop out. It latches on the level-shifted `ref` itself, the same edge that
switches the filter's input, and holds the decision on `sign` until the next rising edge. At that
instant the fundamental of the filter's response is |H|*sin(phi), which is positive when f0 lies above
the reference and negative below it. The controller samples `sign` eight clocks (200 ns) after the
edge at which `ref` rises, through its two-flop synchroniser, so the strobe that tells the search to use
a sample is delayed by ten clocks.

**Start-up wait.** After every restart the code stays at 0, `tune_mode` is high and `ref` is held low
for 1280 clocks (32 us). The filter's input then sits at the low tap, the core starts (up to 6.2 us at
ss_hot) and OUT settles at its DC level, since the band-pass has no gain at DC. Meanwhile `precharge` is
high and ties the comparator's mean to OUT, so the mean starts the search at OUT's level instead of
climbing from 0 V with a 10 us time constant.

**Search.** At every code the controller lets 8 strobes pass while the filter settles, then takes 5 and
votes by majority (3 of 5). At range 0 that is 10.4 us a code, at range 1 5.2 us. The first vote, at
code 0, must be negative. A positive first vote means the comparator reads a DC error larger than the
signal, and the search fails instead of locking near f0/3. After a negative vote the code steps up by 8
(0, 8, 16 and so on, with 63 as the last step). When a coarse vote turns positive, the search goes back
to one code above the last negative one and refines one code at a time. The code before the first
positive one, the last negative code, is kept. If every code in that step votes negative, the last of
them is kept.

**Result.** On a lock `done` rises, on a failure `fail` rises, and `tune_mode` falls in both cases so
that VIN is connected again. A search fails when the first vote is positive (code 0) or when code 63
still votes negative. The code, `done` and `fail` hold until the next restart.

**Restarts.** `en`, `range`, `start` and `sign` are synchronised by two flip-flops each. While `en` is
low the controller is parked: code 0, `tune_mode`, `precharge`, `ref`, `done` and `fail` low. A search
starts on `en` rising, on either edge of RANGE while `en` is high, on a rising edge of `start`, and when
reset is released with `en` high. A restart in the middle of a search throws away everything found so
far and begins again with the wait.

## Ports

| port | direction | width | description |
|---|---|---|---|
| clk | in | 1 | 40 MHz clock |
| rst_n | in | 1 | asynchronous reset, active low |
| en | in | 1 | EN and AUTO and VGOOD, from the level shifters; low parks the controller |
| start | in | 1 | a rising edge starts a new search |
| range | in | 1 | RANGE: 0 for 1.25 MHz, 1 for 2.5 MHz |
| sign | in | 1 | comparator decision, high when OUT was above its mean at the last rising edge of ref |
| ref | out | 1 | reference square wave, clk/32 or clk/16; low outside a search and during the wait |
| tune_mode | out | 1 | high while a search drives the filter's input |
| precharge | out | 1 | high during the start-up wait; ties the comparator's mean to OUT |
| code | out | 6 | Itune DAC code |
| done | out | 1 | the search has locked |
| fail | out | 1 | the search has failed |

`ref` is a keyword in SystemVerilog, so the port is written as the escaped identifier `\ref `.

## Parameters

| parameter | default | meaning |
|---|---|---|
| WAIT_CYCLES | 1280 | clocks from a restart to the first edge of ref (32 us) |
| SETTLE_STROBES | 8 | strobes skipped after every code change |
| VOTE_STROBES | 5 | strobes in a vote; the majority is VOTE_STROBES/2 + 1 |
| COARSE_STEP | 8 | codes per coarse step |
| READ_CYCLES | 8 | clocks from the rising edge of ref to the sample of `sign` |

## The front on transistors

| block | job in the loop | main figures (schematic unless said) |
|---|---|---|
| ocobpf_input | Rf, the input switch (closed while TUNE is low) and the reference: A to a tap of a divider around VREF | drawn; switch 0.22 to 0.75 % of Rf, amplitude -4.5 to +3.0 % of VDD/60, mean within 0.52 mV of VREF (extracted) |
| ocobpf_cmp | mean of OUT (10 us), comparator latched on REF, SIGN held | see its configuration and the design notes |
| ocobpf_dac | exponential Itune sink into the bias's replica, referenced to VBN | 3.2 to 3.6 % a step, 6.0 to 9.3 uA at code 0, 48.6 to 74.4 uA at code 63 |
| ocobpf_lvl | up-shifters for TUNE, REF, PRE and the code, down-shifters for SIGN, RANGE and EN_D, ACT, VGOOD | slowest edge 1.2 to 3.1 ns, REF rises in 0.4 to 1.2 ns, VGOOD at 2.36 to 2.56 V |

The DAC's law is exponential because each code bit multiplies the current by a fixed mirror ratio. Its
table at each corner, written by its bench, is what the model's testbench uses (`make dac-law` writes
`model/params/dac_*.txt`).

## Lock error

The loop keeps the last code whose strobe reads negative, so the lock lies between the strobe's zero Z
less one code step and Z itself. Z sits above the carrier for three reasons: the strobe reads zero at the
damped frequency, about 1/(8Q^2) above f0; the buffer's lag d, less the comparator's aperture (it reads
IN 0.1 ns before to 3.0 ns after REF's edge, by corner), needs a phase lead from the tank,
pi*f_ref*d/Q; and the comparator's offset Vos moves it by about Vos/((4/pi)*Vsq*|H|)/(2Q). The mean filter's ripple pulls it down by 1/(2*pi*f_ref*tau)/(2Q). The design
notes give the budget at each corner: Z lands at +0.7 to +1.9 %, and with one code step (1.5 to 2.1 % in
f0) and the offset budget the lock lies within -1.7 % to +2.5 % of the carrier.

## Testbench

`rtl/ocobpf_tune_tb.sv` wraps the controller around `model/ocobpf_biquad.sv` with one corner's parameter
file (`model/params/*.txt`, made by `make model-params` from the model bench on the extracted core) and
the transistor DAC's law at that corner (`model/params/dac_*.txt`). The front end is behavioural: VIN
switches between VREF + VDD/60 and VREF - VDD/60 with `ref`, the comparator decides at each rising edge
of `ref` on OUT against a one-pole mean (10 us, tied to OUT while `precharge` is high) plus an offset and
shows its decision 60 ns later, held until the next edge. A positive offset puts the comparator's
threshold that far above the mean. The model steps every 2.5 ns. Reading OUT between steps and spreading
VIN's edge over one step add half a step of delay (1.25 ns), which the bench adds to the buffer's lag.

`benches/ctrl_sim.py` compiles the bench with Icarus for each corner and each of two sets of cases, runs
the eight simulations on three workers, checks every log, and prints `failures` and `unknown_outputs`
for the rows logic_bench and logic_reset. A log with a missing or garbled summary, a summary that
disagrees with its own FAIL or UNKNOWN lines, or a run that hits the bench's time limit (1500 us of
simulated time) fails the bench.

| set | cases, at every corner |
|---|---|
| restarts | power-up at range 0 (reset with EN low, then EN); RANGE rising after a lock; start after a lock; EN falling 40 us into a search, held low, then rising; reset 40 us into a search with EN high; start 40 us into a search; RANGE falling 40 us into a search |
| strobe | power-up at range 1; comparator offsets of +2.5 mV and -2.5 mV (the comparator's budget) at both ranges; `sign` stuck high (must fail at code 0); `sign` stuck low (must fail at code 63); an offset of -Vsq (must fail at code 0); at ff_cold only, searches seeded at codes 32 and 63 |

Each search is checked for the following:

- `tune_mode` rises with code 0 within six clocks of the restart, and the code is still 0 after 10 us.
- `ref` has the period of its range.
- `done` or `fail` comes within 400 us and never while `tune_mode` is high.
- The outcome is the expected one, and it holds for 200 clocks with `tune_mode` and `ref` low.
- On a lock, the OUT swing is present, and the locked code is the last one under the expected zero: the
  model's f0 at the locked code lies at or below it and f0 one code above lies at or above it. The
  expected zero is solved from the band-pass's periodic response to the square wave, with the lag, the
  offset and the mean filter, for f0, Q and the lag read from the model at the locked code and its
  neighbours. At ff_cold the model's f0 falls a little with OUT's swing, so its zero sits up to 0.4 %
  under the linear one, and the check allows 0.5 %.
- After EN falls or reset is asserted, every output is parked.

From the first reset on, every output is checked for X or Z on every falling clock edge, and each one
found counts in `unknown_outputs`.

## Results around the model

Made by `python3 benches/ctrl_sim.py` at commit 532b12b (the same bench as CI's ctrl_sim), on the model
with the parameter files of the extracted blocks and the transistor DAC's law. It printed failures = 0
and unknown_outputs = 0. The table gives the power-up locks and the offset cases. The locks after every
restart case are the same as the power-up lock of the same corner and range. "Error" is the locked f0
against the carrier, "zero" the strobe's zero as the bench solves it, against the carrier. "Code 0" is
the comparator's input at the last strobe at code 0.

| corner | case | range | code | f0 (MHz) | error (%) | zero (%) | step (%) | Q | code 0 (mV) | search (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | power-up | 0 | 25 | 1.2510 | +0.08 | +1.24 | 1.95 | 3.36 | -30.3 | 104 |
| tt | power-up | 1 | 27 | 2.5025 | +0.10 | +1.57 | 2.10 | 3.50 | -29.3 | 79 |
| tt | offset +2.5 mV | 0 | 25 | 1.2510 | +0.08 | +1.82 | 1.95 | 3.36 | -32.8 | 104 |
| tt | offset +2.5 mV | 1 | 27 | 2.5025 | +0.10 | +2.12 | 2.10 | 3.50 | -31.8 | 79 |
| tt | offset -2.5 mV | 0 | 25 | 1.2510 | +0.08 | +0.68 | 1.95 | 3.36 | -27.8 | 104 |
| tt | offset -2.5 mV | 1 | 27 | 2.5025 | +0.10 | +1.03 | 2.10 | 3.50 | -26.8 | 79 |
| ss_hot | power-up | 0 | 40 | 1.2639 | +1.11 | +1.02 | 1.58 | 3.93 | -18.4 | 115 |
| ss_hot | power-up | 1 | 42 | 2.5083 | +0.33 | +1.34 | 1.47 | 4.15 | -17.8 | 84 |
| ss_hot | offset +2.5 mV | 0 | 40 | 1.2639 | +1.11 | +1.66 | 1.58 | 3.93 | -20.9 | 115 |
| ss_hot | offset +2.5 mV | 1 | 43 | 2.5450 | +1.80 | +1.92 | 1.65 | 4.21 | -20.2 | 89 |
| ss_hot | offset -2.5 mV | 0 | 39 | 1.2434 | -0.53 | +0.39 | 1.65 | 3.88 | -15.9 | 167 |
| ss_hot | offset -2.5 mV | 1 | 42 | 2.5083 | +0.33 | +0.77 | 1.47 | 4.15 | -15.2 | 84 |
| ss_cold | power-up | 0 | 37 | 1.2475 | -0.20 | +1.02 | 1.91 | 3.83 | -19.1 | 156 |
| ss_cold | power-up | 1 | 39 | 2.4927 | -0.29 | +1.35 | 1.91 | 4.01 | -18.4 | 100 |
| ss_cold | offset +2.5 mV | 0 | 37 | 1.2475 | -0.20 | +1.66 | 1.91 | 3.83 | -21.6 | 156 |
| ss_cold | offset +2.5 mV | 1 | 40 | 2.5402 | +1.61 | +1.96 | 1.92 | 4.08 | -20.9 | 74 |
| ss_cold | offset -2.5 mV | 0 | 37 | 1.2475 | -0.20 | +0.39 | 1.91 | 3.83 | -16.6 | 156 |
| ss_cold | offset -2.5 mV | 1 | 39 | 2.4927 | -0.29 | +0.76 | 1.91 | 4.01 | -15.9 | 100 |
| ff_cold | power-up | 0 | 12 | 1.2502 | +0.02 | +1.68 | 2.05 | 2.79 | -43.7 | 115 |
| ff_cold | power-up | 1 | 14 | 2.5026 | +0.10 | +1.98 | 1.90 | 2.91 | -43.8 | 84 |
| ff_cold | offset +2.5 mV | 0 | 12 | 1.2502 | +0.02 | +2.30 | 2.05 | 2.79 | -46.2 | 115 |
| ff_cold | offset +2.5 mV | 1 | 15 | 2.5502 | +2.01 | +2.57 | 2.10 | 2.97 | -46.3 | 84 |
| ff_cold | offset -2.5 mV | 0 | 12 | 1.2502 | +0.02 | +1.07 | 2.05 | 2.79 | -41.2 | 115 |
| ff_cold | offset -2.5 mV | 1 | 14 | 2.5026 | +0.10 | +1.40 | 1.90 | 2.91 | -41.3 | 84 |

The three cases that must fail did so at every corner: `sign` stuck high and an offset of -Vsq at code 0
after 37.1 us, `sign` stuck low at code 63 after 78.7 us. The model's locks lie within -0.5 to +2.0 % of
the carrier, the zero 0.4 to 2.6 % above it.

The planted fault `tests/faults/mid_code_start.patch` starts the search at code 32. CI's fault run
applies it to a copy of the project and ctrl_sim must fail.

## The loop on transistors

The command benches `lock_r0` and `lock_r1` run the whole filter, every block extracted, with the
controller in Icarus through d_cosim (`benches/lock_cosim.sv` around `rtl/ocobpf_tune.sv`, one input and
one output vector). CLK and
the controller's flops stay inside Icarus, so the analog netlist sees only the edges of the controller's
ports. Its outputs reach the block through the kit's `sg13g2_buf_1` at VDDD and a wire of 200 ohm and
30 fF. VDD ramps from 0 in 10 us with EN and AUTO tied to it, VDDD is up from the start, the ITUNE pin is
open and VIN sits at VREF. The run stops 1 us after `done` or `fail`. The bench then holds the locked
code on the same netlist in normal mode and finds f0 (zero phase from VIN to T) in an AC run. It prints
the lock error against the carrier, the time from the start of the ramp to `done`, and `fail`.

CI runs both ranges at tt. `make lock-corners` runs every corner and writes the table below.

The controller's outputs leave d_cosim 40 ns after its clock edge, so REF reaches the comparator about
40 ns after the controller's own ref, and `sign` is sampled about 160 ns after it (the comparator decides
within 18 ns). The bridges' edges are 1 ns and the largest analog step is 20 ns; with shorter edges or
d_cosim's default delay ngspice stopped with "timestep too small" at an edge of REF in every search
tried (design notes, Self-tuned mode). In a scratch run at tt in range 1 with these settings (the
comparator's schematic with its mended strobe, the other blocks extracted) EN_D rose with VDD near
2.45 V, the wait ended at 39.6 us, the coarse steps read negative up to code 24 and positive at 32, the
fine steps from 25 read positive at 29, and the loop held code 28 with `done` at 91.5 us. The AC run at
code 28 puts f0 at +1.69 % from the 2.5 MHz carrier. The run took 50 CPU minutes. In the clean-clone CI
run at commit 786f0de, with the comparator drawn, the same bench stopped at an edge of REF in both
ranges, at 49.5 us in range 1 and 54.5 us in range 0, each in the vote at code 8. The bench has used
Sparse since. With it, every block drawn, range 0 at tt ran through (`signoff sim signoff/ocobpf.toml
lock_r0 --corner tt`, before the lock benches moved to `signoff/ocobpf_lock.toml`): `done` at 111.9 us on code 25, where the AC run puts f0 at -0.21 % from the
1.25 MHz carrier, `fail` low, in 58 CPU minutes. Range 1 still stops, at 41.9 us at an edge of REF, and
its rows stand open in `signoff/pending`.

<!-- lock-corners begin -->
Not run yet.
<!-- lock-corners end -->

Once the lock bench finishes its searches, this section is to set the transistors' locked code beside the
model loop's at each corner. So far only range 0 at tt has run through, on code 25, the model loop's code. The model loop locks at codes 25 and 27 at tt, 40 and 42 at ss_hot, 37 and 39
at ss_cold, and 12 and 14 at ff_cold (range 0 and range 1, ctrl_sim above).

## User sequences

`make lock-cases` runs the sequences a user will meet, each at tt on the whole filter, and writes the
table below. It has not been run, since each sequence needs the lock bench to finish its searches. A sequence that ends in more than one lock gives each lock's time, code and error.
`tune_off` is the highest TUNE seen while the mode or VDDD was off, where it must stay low.

<!-- lock-cases begin -->
Not run yet.
<!-- lock-cases end -->

## Searches from mid-code

A successive-approximation search would begin at code 32. The strobe set seeds the code register at 32
and at 63 during the wait at ff_cold, where f0 spans the widest ratio, and lets the controller carry on
from there (same run as above, model):

| range | seed | f0 at the seed (MHz) | times the carrier | strobe reading (mV) | outcome |
|---|---|---|---|---|---|
| 0 | 32 | 1.8485 | 1.479 | +13.6 | fail at code 32 |
| 0 | 63 | 2.7659 | 2.213 | -2.6 | fail at code 63 |
| 1 | 32 | 3.5440 | 1.418 | +16.6 | fail at code 32 |
| 1 | 63 | 5.2603 | 2.104 | -0.7 | fail at code 63 |

Even the top code at ff_cold gives only 2.2 times the carrier, so the third harmonic is out of reach, and
code 32 lies 42 to 48 % above the carrier, where the first vote is positive and the search fails at once.
Near the top of the span the reading is negative again, because the square wave's third harmonic then
lies above f0, where the tank lags, and outweighs the fundamental. An upward walk that began there runs
to code 63 and fails rather than locking. Starting at the lowest code avoids both.
