# ocobpf datasheet

ocobpf is a second-order band-pass filter whose inductor is an active gyrator, for the ADC input of a
microcontroller on IHP SG13G2 (3.3 V devices). It selects a 1.25 MHz or 2.5 MHz carrier with a Q near
3.5 and drives the ADC's sampling load directly. f0 is set by Itune, either drawn out of the ITUNE pin
(AUTO low) or sunk by an on-chip 6-bit DAC whose code a tuning loop sets so that f0 locks to the
microcontroller's 40 MHz clock (AUTO high). The loop's front end (reference switch, comparator, DAC and
level shifters) is on transistors. Its controller is RTL with a routed layout, simulated in Icarus with
the filter's netlist in ngspice through d_cosim. Unless a section says otherwise, the figures below come
from the clean-clone CI run of `signoff run signoff/ocobpf.toml` at commit 2461059, before this step added
the input switch, the reference divider and the front's blocks to the top. With them, the ac bench at tt
reads Q 3.43 and 3.55 (was 3.41 and 3.53) and the same gains (scratch run of `signoff sim ... ac`); no
whole sign-off of this step has finished yet. The sections on the model and the controller say where
their figures come from.

## How it works

VIN reaches the tank node T through Rf (40 kohm of rppd). Cf sits from T to VSS. The inductor from T to
VSS is a current follower (CF) and a voltage follower (VF) around the grounded capacitor C on node P.
The VF's Y input and the CF's Z+ output sit on T, and the VF's X, the CF's X and its Z- output (gain two)
sit on P. With Rx1 = Rx2 = Rx this gives Zin = s*C*Rx^2, so f0 = 1/(2*pi*Rx*sqrt(C*Cf)) and
Q = Rf*w0*Cf. The X stages are class-AB source-follower pairs, so Rx = 1/(gmn + gmp) and f0 rises with
the followers' idle current. That current is a fixed multiple of Itune, which the ITUNE pin draws through
a diode-connected PMOS replica. A unity-gain two-stage buffer drives OUT.

Each follower lags slightly, which leaves a negative series resistance -w^2*L*tau in the inductor and
would raise Q. The lag goes as 1/gm of the voltage follower's level shifters, so it moves with process,
temperature and Itune. Each C unit therefore returns to VSS through an NMOS in triode, gated from a diode
that carries an Itune copy, whose resistance follows 1/gm in the same way, and a short rppd in series.
The level shifters' bias (VCN) reaches their sinks through a 100 kohm, 4.1 pF low-pass, which keeps the
bias diode's noise off the X stages. Every mirror of
the current follower has an rppd in the source of each unit, which cuts the mismatch of the 2:1 ratio,
and the mirror cascodes are biased from copies of Itune at the mirrors' own current density, so they stay
saturated from -40 C to 125 C. RANGE switches an
equal unit of C and of Cf through transmission gates, so f0 halves at the same Q. While a unit is parked
its plate is held at VREF.

While EN is low, every block is off, T and P are held at VREF and OUT is held at VSS. After EN rises the bias starts within
0.1 us and T settles to within 10 mV of VREF within 6.2 us.

## Pins

The analog block `ocobpf` and the controller `ocobpf_tune` together make the IP. The first table lists
the pins a chip sees, the second the nets between the two parts.

| pin | direction | level | description |
|---|---|---|---|
| VDD, VSS | supply | | 2.7 V to 3.6 V |
| VDDD | supply | | 1.08 V to 1.32 V, the controller's supply and the low side of the level shifters |
| VIN | input | analog | signal, DC at VREF; disconnected while the loop tunes |
| VREF | input | analog | mid-supply reference (VDD/2); gates, hold switches and the tuning reference's divider |
| ITUNE | input | analog | tuning current drawn out of the pin into VSS, 5 uA to 50 uA, with AUTO low; open with AUTO high. The pin sits about one PMOS Vsg below VDD and follows the supply, so the supply figure holds for a fixed Itune; a sink's output resistance adds to the shift, so the sink must be cascoded |
| RANGE | input | VDD | low selects 1.25 MHz, high 2.5 MHz |
| EN | input | VDD | low powers the filter and the loop down |
| AUTO | input | VDD | high: the DAC sets Itune and the loop tunes; low: Itune from the ITUNE pin |
| OUT | output | analog | band-pass output, for 200 ohm in series with 5 pF to VSS |
| CLK | input | VDDD | the microcontroller's 40 MHz clock (controller) |
| RST_N | input | VDDD | asynchronous reset of the controller, active low |
| START | input | VDDD | a rising edge starts a new search |
| DONE, FAIL | output | VDDD | the search has locked, or has failed |

| net | from, to | description |
|---|---|---|
| TUNE_D, REF_D, PRE_D | controller to block | `tune_mode`, `ref`, `precharge` |
| CODE_D0 to CODE_D5 | controller to block | the DAC's code |
| EN_D | block to controller | EN and AUTO and VGOOD, the controller's `en` |
| RANGE_D, SIGN_D | block to controller | RANGE, and the comparator's decision |

## Operating conditions

| quantity | range |
|---|---|
| supply | 2.7 V to 3.6 V |
| temperature | -40 C to 125 C |
| Itune (AUTO low) | 5 uA to 50 uA |
| VDDD | 1.08 V to 1.32 V, in either order with VDD |
| input | 100 mV peak around VREF at the carrier |

## Characteristics

Corners: tt (3.3 V, 27 C), ss_hot (ss, 2.7 V, 125 C, passives wcs), ss_cold (ss, 2.7 V, -40 C, passives
wcs), ff_cold (ff, 3.6 V, -40 C, passives bcs). Itune is placed per corner so that f0 (zero phase from
VIN to T) lies within 0.5 % of the carrier, unless the row says otherwise.

| figure | range | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|---|
| placed Itune (uA) | 0 | 19.5 | 34.2 | 20.7 | 12.6 | 5 to 50 |
| placed Itune (uA) | 1 | 20.8 | 37.0 | 22.2 | 13.5 | 5 to 50 |
| f0 at Itune 5 uA (MHz) | 0 | 0.53 | 0.38 | 0.52 | 0.70 | at most 1.25 |
| f0 at Itune 50 uA (MHz) | 0 | 2.13 | 1.49 | 1.99 | 2.76 | at least 1.25 |
| f0 at Itune 5 uA (MHz) | 1 | 1.02 | 0.74 | 1.01 | 1.35 | at most 2.5 |
| f0 at Itune 50 uA (MHz) | 1 | 4.07 | 2.86 | 3.81 | 5.25 | at least 2.5 |
| Q | 0 | 3.41 | 3.96 | 3.90 | 2.84 | 2.5 to 5.0 |
| Q | 1 | 3.53 | 4.19 | 4.06 | 2.94 | 2.5 to 5.0 |
| gain at f0 (dB) | 0 | -0.41 | -0.90 | -0.78 | -0.15 | -2 to +1 |
| gain at f0 (dB) | 1 | -0.31 | -0.62 | -0.62 | -0.06 | -2 to +1 |
| carrier gain, started by EN (dB) | 0 | -0.45 | -0.91 | -0.81 | -0.21 | -2 to +1 |
| carrier gain, started by EN (dB) | 1 | -0.35 | -0.62 | -0.65 | -0.11 | -2 to +1 |
| f0/2 tone rejection (dB) | 0 | 14.3 | 15.5 | 15.4 | 12.9 | at least 10 |
| f0/2 tone rejection (dB) | 1 | 14.6 | 16.0 | 15.8 | 13.2 | at least 10 |
| THD, 100 mV peak (dBc) | 0 | -46.1 | -48.9 | -47.4 | -47.1 | at most -40 |
| THD, 100 mV peak (dBc) | 1 | -45.7 | -49.4 | -47.8 | -45.9 | at most -40 |
| ringing, late over early (dB) | 0 | -140 | -142 | -142 | -140 | at most -40 |
| ringing, late over early (dB) | 1 | -130 | -154 | -155 | -135 | at most -40 |
| buffer phase margin (deg) | | 74.7 | 75.2 | 76.2 | 74.0 | at least 55 |
| buffer unity-gain bandwidth (MHz) | | 53.4 | 41.7 | 45.4 | 67.2 | |
| core start-up (us) | | 5.2 | 6.2 | 5.8 | 4.2 | at most 20 |
| least Vds - Vdsat (mV) | | 91 | 70 | 79 | 70 | at least 50 |
| noise over the -3 dB band (uVrms, stretch) | 0 | 178 | 225 | 163 | 145 | at most 150 |
| noise over the -3 dB band (uVrms, stretch) | 1 | 218 | 274 | 202 | 177 | at most 150 |

### Noise by source

The noise row misses its stretch limit at every corner but ff_cold in range 0. `make noise-sources`
splits the same figure by source with ngspice's .noise (`doc/noise-sources.md`, commit 952e826,
extracted core, four corners). The level shifters' bias (VCN) reaches their sinks through a low-pass,
so it gives only 1 to 4 % of the noise power. The current follower's mirrors with their degeneration
resistors and its level shifters now give about three quarters between them, and the Itune replica, the
X stages and the voltage follower's shifters most of the rest.

| source, share of the noise power (range 1) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| CF mirrors and degeneration | 38.2 % | 37.8 % | 37.7 % | 39.2 % |
| CF level shifters and their bias | 35.9 % | 35.7 % | 35.7 % | 35.2 % |
| Itune replica | 9.7 % | 9.7 % | 9.9 % | 9.3 % |
| CF and VF X stages | 8.5 % | 9.1 % | 9.1 % | 8.2 % |
| VF level shifters and their bias | 6.5 % | 6.6 % | 6.4 % | 6.4 % |
| Rf, banks, buffer, bias and the rest | 1.4 % | 1.2 % | 1.4 % | 1.5 % |
| total (uVrms) | 218.3 | 277.0 | 200.5 | 176.7 |

At tt only: the supply current with Itune placed is 0.75 mA (limit 2.4 mA), read from a transient. With
a fixed Itune, placed on the carrier at 3.3 V and held, f0 moves by -2.81 % (range 0) and -2.92 %
(range 1) from 3.3 V to 2.7 V at -40 C, and by -2.04 % and -2.20 % at 125 C (limit 3 %); elsewhere in
the 5 uA to 50 uA span the shift is larger. ITUNE sits about one PMOS Vsg below VDD and follows the
supply, so a sink whose current depends on its voltage moves Itune with VDD: its output resistance adds
to the shift, and the sink must be cascoded. From 27 C to the temperature ends f0 moves by at most -16.1 %
(stretch limit 20 %). With tt and ff devices at 125 C and 2.7 V the least Vds - Vdsat is 126 mV and
84 mV.

## Mismatch

Over 20 fixed seeds at tt, Q stays between 3.27 and 3.83 and the late ringing stays at or below -141 dB
of the early ringing. Over 20 seeds at ss_hot and at ff_cold, where the process spread of Rf*Cf leaves the
least room, Q stays between 2.69 and 4.41, and the gain at f0 between -1.25 and +0.85 dB in range 0 and
between -0.99 and +0.93 dB in range 1. The highest gain and the lowest Q both fall at ff_cold. The
design notes give the matching attempts and the series element on the C units that follows the
followers' lag.

![VIN to OUT at each corner, Itune placed](plots/response.png)

The plot is drawn by `doc/plot_response.py` from the ac runs of `signoff run signoff/ocobpf.toml`
(extracted core, four corners).

## Real-number model

`model/ocobpf_biquad.sv` is a SystemVerilog model of the filter in real numbers, for system simulation
and for the tuning loop's bench. It steps in time (trapezoidal rule, 1 ns by default) around the drawn
core's two-port between T and P: the transconductances y_TP and y_PT with their lags, the P node's own
admittance and T's shunt, read against Itune, with the two banks as series R and C (the switches' Ron
and off capacitance included) and the buffer as a gain and a delay. The C bank's series triode follows
Itune, so its R and C are measured at every point of the tables and interpolated like them. The Cf bank
has no such element and is one R and C a range. With C on P this gives
L = C/(-y_TP*y_PT) and the inductor's series resistance from the P node's admittance. The large signal
comes from DC sweeps of T and P on the extracted core, with T swept at five values of P as well, since
P's current depends on both jointly. A short transient of the core adds the skew of the voltage
follower's class-AB halves, which shows only at speed and reaches P through a lag of 8 to 32 ns. The
command bench `model` makes every one of these block runs at each corner through the netlists that
sign-off supplies, writes the parameter file, runs the model's impulse response in Icarus, and compares
the model with an AC run of the whole filter. The tables hold seven Itune points from 5 uA to 50 uA. The parameter files of the four corners are
committed in `model/params/` (made by `make model-params`).

The figures below come from `make model-params` (`signoff sim signoff/ocobpf.toml model` at each
corner, all five blocks extracted, at commit 2e9db37). The model is compared at 16 points, the ends of the
Itune span and the six points halfway between its tables' points in each range, so the comparison covers
its interpolation too. The Q and gain rows are at Itune 19.2 uA, the comparison point nearest the middle
of the span.

| figure | tt | ss_hot | ss_cold | ff_cold | limit |
|---|---|---|---|---|---|
| model f0 against the transistors, worst of 16 points (%) | +0.71 | +0.74 | +0.64 | +0.71 | within 3 |
| model Q against the transistors, worst of 16 points (%) | -1.47 | -1.46 | -1.28 | -1.57 | |
| model gain at f0 against the transistors, worst (dB) | -0.09 | -0.10 | -0.11 | -0.10 | |
| Q, range 0, transistors / model | 3.37 / 3.34 | 2.99 / 2.95 | 3.75 / 3.70 | 3.53 / 3.47 | |
| Q, range 1, transistors / model | 3.37 / 3.35 | 2.99 / 2.96 | 3.73 / 3.69 | 3.53 / 3.54 | |
| gain at f0, range 0, transistors / model (dB) | -0.46 / -0.53 | -0.54 / -0.63 | -0.75 / -0.84 | -0.37 / -0.44 | |
| gain at f0, range 1, transistors / model (dB) | -0.31 / -0.36 | -0.42 / -0.46 | -0.64 / -0.69 | -0.22 / -0.22 | |

The model holds its accuracy over the whole span, up to 50 uA in range 1, where f0 is 5.3 MHz at
ff_cold. Until this drawing it read Q up to 42 % high there, because it added the P node's own fitted
capacitance to C behind the bank's series resistance. That capacitance is large and negative at the
top of the span, and the bank's loss then fell to a third. Each node now takes the series R and C with
the admittance of its bank branch and its own capacitance at resonance (design notes, Real-number
model).

The drawn core is one flat cell, so its two followers can't be measured apart. The same bench runs the
followers' schematics alone at Itune 15.8 uA (the tables' middle point) for a breakdown of the
two-port.

| follower (schematic) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| CF Rx (kohm) | 4.52 | 5.59 | 4.25 | 3.86 |
| CF alpha (X to Z+) | 1.001 | 1.001 | 1.001 | 1.002 |
| CF gamma (X to Z-) | 2.006 | 2.003 | 2.004 | 2.010 |
| VF Rx (kohm) | 4.51 | 5.58 | 4.24 | 3.86 |
| VF beta (Y to X) | 0.827 | 0.804 | 0.814 | 0.839 |

### Model curves

`make model-tuning` gives the model's f0 at every code of the tuning DAC (Itune = 5 uA * 10^(code/63)) at
each corner, and `make model-thd` gives the THD at OUT against the input amplitude from 10 mV to 300 mV
peak, with Itune placed on the carrier. Both are recorded with their tables in `doc/model-tuning.md` and
`doc/model-thd.md`. One code moves f0 by at most 2.52 %, and the carrier lies at code 26 (ff_cold) to 55
(ss_hot).

![Model f0 against the tuning code](plots/model_tuning.png)

![Model THD against amplitude](plots/model_thd.png)

At 100 mV the model's THD lies within 2.5 dB of the thd bench's at every corner and range, for example
-47.1 dBc against -46.1 dBc at tt in range 0 and -45.8 dBc against -45.9 dBc at ff_cold in range 1. In
range 1 the two agree within 0.6 dB. In range 0 the model reads 0.9 to 2.5 dB better, most at ss_cold
(-49.9 against -47.4 dBc), because the skew is fitted at range 1's second harmonic only. The model ran
with the committed parameter files (`make model-params` at commit 2e9db37), and the thd bench's figures
are those of the clean-clone CI run at commit 2461059, with every leaf block extracted (`make model-thd`
on that run). The design notes (section Real-number model) give what the model
leaves out. It also leaves out the buffer's and the bank switches' own distortion, so the thd bench's
figures above still stand for the filter.

## Self-tuned mode

With AUTO high the controller (`rtl/ocobpf_tune.sv`) tunes after power-up, EN, a RANGE change or START.
It disconnects VIN and drives the filter with a square wave of VREF +/- VDD/60 at clk/32 (range 0) or
clk/16 (range 1) from a divider around VREF. A comparator latched on each rising edge of that reference
reads OUT against its own low-passed mean, which is positive when f0 lies above the reference. After a
32 us wait, during which the mean is precharged to OUT, the search walks the DAC's code up from 0 in
steps of 8, votes 3 of 5 strobes after 8 settling strobes, refines code by code inside the last step and
keeps the last code that read negative (DONE). It fails (FAIL) when code 0 already reads positive or code
63 still reads negative. The controller's enable is EN and AUTO and a VDD-good flag, which rises once the
bias runs and VDD has passed 2.36 to 2.56 V, so that a slow supply ramp cannot tune below the operating
range. With AUTO low, or VDDD down, TUNE and the DAC are held off in the VDD domain and the filter works
from the ITUNE pin. `doc/controller.md` describes the loop in full.

The DAC's code multiplies Itune by a fixed ratio a bit, 3.2 to 3.6 % a step (1.5 to 2.1 % in f0), from
6.0 to 9.3 uA at code 0 to 48.6 to 74.4 uA at code 63 over the corners (extracted layout, its own
configuration).

The lock on transistors is characterised at tt only. In a scratch run of the lock bench in range 1
(`doc/controller.md`, The loop on transistors) the mode started at VDD of about 2.45 V, waited 32 us,
and locked on code 28 at 91.5 us, where an AC run of the same netlist puts f0 at +1.69 % from the
2.5 MHz carrier. With every block drawn, range 0 at tt locked on code 25 at 111.9 us with f0 at -0.21 %
from the 1.25 MHz carrier and FAIL low (`signoff sim`, the bench's own settings), while range 1 stops at
an edge of the reference in ngspice, so its rows have no figure yet. The lock error's budget, from the
model's Q and lag and the comparator's offset budget and aperture, puts the lock within -1.7 % to +2.5 %
of the carrier at the four corners (design notes).

| mode | extra supply current, schematic or drawn block, worst corner |
|---|---|
| AUTO low | the level shifters' VDDD-present and VDD-good detectors, which run whenever EN is high (8 to 14 uA), and leakage of the DAC and comparator (under 3 nA) |
| AUTO high, locked | DAC 0.13 to 0.34 times Itune, comparator about 21 uA, level shifters' detectors about 14 uA |
| AUTO high, tuning | as locked, plus the reference divider (35 to 59 uA) |

In the range-0 lock run at tt above, the whole filter drew 0.820 mA from VDD over the last 20 us of the
search and 0.762 mA over the 0.4 us after DONE (every block drawn, the lock bench's own figures).

The controller's ports:

| port | direction | description |
|---|---|---|
| clk | input | 40 MHz clock |
| rst_n | input | asynchronous reset, active low, released in step with clk |
| en | input | EN_D: EN and AUTO and VGOOD; low parks the controller with code 0 |
| start | input | a rising edge starts a new search |
| range | input | RANGE_D |
| sign | input | SIGN_D, the comparator's decision at the last rising edge of ref |
| ref | output | reference square wave, low outside a search and during the wait |
| tune_mode | output | high while a search drives the filter's input |
| precharge | output | high during the wait; ties the comparator's mean to OUT |
| code[5:0] | output | the DAC's code |
| done, fail | output | the search has locked, or has failed |

Around the real-number model with the transistor DAC's law at the four corners (ctrl_sim, model
parameters of the extracted blocks), every search with no comparator offset locks at a code whose f0 lies
within -0.3 % to +1.1 % of the carrier, and every search finishes within 167 us. An offset of 2.5 mV,
the comparator's budget, moves the lock by up to one code step.

The stock OpenROAD flow on ihp-sg13g2 (`signoff sim signoff/ocobpf.toml ctrl_flow`, `doc/controller-layout.md`)
places and routes it in a 180 um by 180 um die with 7,644 um^2 of cells (460 cells, 64 flip-flops). With a
5 % derate the worst setup slack is 18.78 ns (slow corner, 1.08 V, 125 C) and the worst hold slack
0.159 ns (fast corner, 1.32 V, -40 C) on the 25 ns clock, and the routed layout has no DRC, routing or
antenna violation. LVS is not run, because the flow as installed has no LVS deck for the platform.

![ocobpf_tune, routed](plots/ocobpf_tune.png)

## Blocks

| cell | job |
|---|---|
| ocobpf_bias | beta multiplier with start-up (VBN, VBP), Itune replica (VC), and the cascode biases VCASN and VCASP from Itune copies |
| ocobpf_cf | current follower: class-AB X stage with Y at VREF, Z+ (1:1) and Z- (2:1) through cascoded, degenerated mirrors |
| ocobpf_vf | voltage follower: the same X stage, its outputs into copies of the CF's mirror inputs |
| ocobpf_core | the gyrator, with the switches that hold T and P at VREF while EN is low |
| ocobpf_cbank | C (2 x 34.1 pF) and Cf (2 x 5.4 pF) in cap_cmim, gate-switched halves, a series triode that follows Itune and 44 ohm of rppd on each C unit, keepers |
| ocobpf_buf | two-stage Miller buffer, its inverting input FB tied to OUT at the top |
| ocobpf_input | Rf (six 2 um by 51 um rppd bars), the input switch, and the tuning reference: two switches to the taps of a divider around VREF, off with TUNE low |
| ocobpf_dac | 6-bit exponential Itune sink into the bias's replica, a product of switched mirror ratios, referenced to VBN |
| ocobpf_cmp | the mean of OUT (10 us) and a comparator of OUT against it, latched on REF |
| ocobpf_lvl | level shifters between VDDD and VDD both ways, the mode's enable ACT, and the VDDD-present and VDD-good detectors |
| ocobpf | the top: the blocks and the estimated wiring between them on T, P, OUT and VIN |

## Layout and area

Every leaf block is drawn by a Magic script in `layout/` from the kit's device
generators, with hand-placed wiring up to Metal4 (the bank's top plates also use TopMetal2). Each has its
own sign-off configuration, which finds no DRC error in the kit's KLayout decks and an LVS match in
netgen. The filter's benches run on the extracted blocks. The areas below are signoff's figures for each drawn
cell (`CELL.area_um2`).

| block | size (um) | area (um^2) |
|---|---|---|
| ocobpf_core | 172.5 x 206.1 | 35,556 |
| ocobpf_cbank | 669.9 x 161.9 | 108,450 |
| ocobpf_bias | 126.1 x 102.5 | 12,918 |
| ocobpf_buf | 102.6 x 71.3 | 7,312 |
| ocobpf_input | 76.3 x 112.8 | 8,601 |
| ocobpf_dac | 223.0 x 196.5 | 43,727 |
| ocobpf_lvl | 117.2 x 227.7 | 26,692 |
| ocobpf_cmp | 123.3 x 142.9 | 17,614 |
| sum of the drawn blocks | | 260,870 |
| filter, estimated floorplan | 670 x 430 | about 288,000 |
| ocobpf_tune (controller) | 180 x 180 | 32,400, 7,644 of cells |

The top level is not drawn yet. In the floorplan that its wire loads assume, the bank lies along the
bottom with its ports on its top edge. The core (mirrored so that its ports face down), the input block
and the buffer (turned half round) stand over the bank's port column, 10 um off it, and the bias stands
left of the core. The bank is long and flat, and the DAC, the level shifters and the comparator are to
stand above it beside the core, which takes the floorplan to about 430 um high (an estimate; the front's
wiring is not estimated in the top).

The bank holds C as a 2 x 6 array of 61.5 um plates (fixed and switched units in common centroid) and
Cf as a 2 x 4 array of 30 um plates, each array inside a ring of 8 um dummy strips, with the switches,
keepers and series triodes in a column between them. The bias draws the beta multiplier's K = 4 pair
and its PMOS mirrors in common centroid with dummies, and the replica with its two copies on VC as one
island of one finger. The buffer draws its input pair and its mirror in common centroid, with the Miller
capacitor and zero resistor beside the output stage. The DAC draws each mirror as six rows of unit
fingers with the diode's fingers in the middle and dummies at the ends, so that each ratio's units share
a centroid. The level shifters draw one up-shifter's row from a table and repeat it, two to a row, above
the detectors and the down-shifters, with the thin-oxide devices on VDDD in their own rings. Rf is one
serpentine of six rppd bars, strapped on
Metal2 at alternate ends, with a dummy bar at each end tied to VSS. Beside it the input block holds the
input and reference switches with their drive in two rows, and the divider's ten bars in one island,
its two halves interleaved on one centre.

![ocobpf_core, drawn](plots/ocobpf_core.png)

![ocobpf_cbank, drawn](plots/ocobpf_cbank.png)

![ocobpf_bias, drawn](plots/ocobpf_bias.png)

![ocobpf_buf, drawn](plots/ocobpf_buf.png)

![ocobpf_input, drawn](plots/ocobpf_input.png)

![ocobpf_dac, drawn](plots/ocobpf_dac.png)

![ocobpf_lvl, drawn](plots/ocobpf_lvl.png)
