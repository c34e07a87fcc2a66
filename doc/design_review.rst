Design review
=============

The plan was reviewed before any design work by reading and hand calculation. Each finding below was
worked against the first plan with a concrete failing case, the plan was fixed, and the run named in the
last column covers the fix. Status is from ``signoff run signoff/ocobpf.toml`` at the four corners
(tt, ss_hot, ss_cold, ff_cold), with the core extracted from its drawn layout.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 20 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - THD at 100 mV peak with a single PMOS follower per X terminal: its current swings by about 60 % at
       tt and it cuts off at ff_cold, about -26 to -31 dBc after the tank.
     - fatal
     - Complementary (class-AB) X stages in both followers, sized at ff_cold.
     - ``thd`` at every corner
     - Met. An unequal PMOS/NMOS pair first gave -25.5 dBc (design notes); the balanced pair gives
       -45.6 dBc at worst on the extracted core (clean-clone CI run at commit a5faca5).
   * - R2
     - Headroom at ss_hot, range 1, f0 placed: the PMOS follower with P = VREF + Vsg leaves 0 to 0.13 V
       for the current sources, so f0 tops out near 1.9 MHz.
     - fatal
     - Class-AB X stages put P near VREF. Stacks are written down, and a bench prints the least
       Vds - Vdsat.
     - ``tune`` at ss_hot, ``psens`` at tt and both temperature ends, ``op`` (project row
       ``sat_margin``) at every corner
     - Met. The stack still binds at 2.7 V and the X offset is set near -0.25 V for it (design notes).
   * - R3
     - Itune span: the ff_cold placement lands below 5 uA while ss_hot needs the top.
     - serious
     - tt placement near the span's log middle, ss_hot and ff_cold placements inside the span with 10 %
       to spare.
     - ``ac`` at every corner (``itune_r0_ua``, ``itune_r1_ua``)
     - Met. Placements run from about 12 uA (ff_cold) to 35.5 uA (ss_hot), tt about 19 to 20 uA.
   * - R4
     - The gyrator has a dead DC state with P low, and a dead filter read 0 mV of ringing and passed.
     - serious
     - T and P are held at VREF while EN is low. Ringing is judged late over early and a run without
       early ringing fails. A core start-up row.
     - ``startup`` (``core_start_us``), ``ring`` over 20 seeds, ``main`` at every corner
     - Met.
   * - R5
     - The Itune search cannot bracket the carrier at ss_hot and reads Q at the tank's own peak. A failed
       .meas keeps an old f0.
     - serious
     - Both span ends first and a failing run when unbracketed, secant steps, placed f0 within 0.5 % or
       the run fails.
     - ``ac`` at ss_hot, measurement tests (``test_bench_ac_unplaced_fails``, ``test_band_unbracketed_fails``)
     - Met. An unbracketed search prints an error line, which voids the run.
   * - R6
     - The first start-up figure passes a bias stuck at zero, and timing from t = 0 reads 800 us for a
       1 ms ramp.
     - serious
     - Judge against a forced-start operating point, two-sided 10 %, timed from the ramp's end or EN's
       edge.
     - ``startup``, and the planted fault ``no_startup.patch``, which must fail ``bias_startup``
     - Met. The fault reads 51 us.
   * - R7
     - The Q budget leaves out the Z+ mirror lag: Rs = -tau/Cf, so a slow mirror raises Q and gain.
     - serious
     - Short-L mirror in the Z+ path, a series rppd with each C unit (R*C near the lag), a core row on
       Re(Zin), and the lags in the model.
     - ``ac`` (q, gain) at every corner, ``core`` (project rows ``core_series_r0``, ``core_series_r1``)
     - Met with the core extracted. The model is not built yet.
   * - R8
     - The two Rx devices matched in size and current but not in drain voltage, giving Rx1/Rx2 of about
       1.05.
     - serious
     - The voltage follower's output devices drain into dummy loads equal to the current follower's
       mirror inputs.
     - ``ac`` (q_r0, q_r1) at tt and ff_cold, ``core``
     - Met.
   * - R9
     - CI time: a 15-step bisection in every placed bench and 1 ns steps, 30 to 40 minutes on 8 cores.
     - minor
     - Secant search, 10 to 20 ns step caps on long transients, CPU time printed.
     - one timed CI run
     - Met. The clean-clone CI run takes about 27 minutes on 8 cores now that the core runs extracted;
       the 1 ms ramp of the start-up bench runs with a 100 ns step cap for it.
   * - R10
     - The main bench's 2*f0 tone shares its bin with the carrier's second harmonic.
     - minor
     - The tone moves to f0/2.
     - ``main``
     - Met.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - S1
     - A successive-approximation tuning search that starts at mid-code can lock near the clock's third
       harmonic at ff_cold, where code 32 puts f0 at 2.26 times the carrier and the square wave's
       harmonics flip the sampled sign.
     - serious
     - Search upward from the lowest code and stop at the first sign change; drive ctrl_sim with a square
       wave under the model parameters of all four corners.
     - ``ctrl_sim``
     - Fixed: the search starts at the lowest code. The model does not show the failing case. At ff_cold
       code 32 gives 1.18 times the carrier (range 0) and code 63 only 2.24 times, so a search seeded at
       code 32 fails at once and one seeded at code 63 fails at the top (``ctrl_sim``, model).
   * - S2
     - The core start-up bench erased its own initial condition: the hold switches pull P to VREF before
       EN rises, so a core that sticks at a rail passes. EN tied high through a ramp and RANGE falling
       after a parked unit leaked were not run.
     - serious
     - P is forced to 0 V and to VDD through a bench switch until 50 ns after EN rises. Runs with EN high
       through both VDD ramps. Keepers hold each parked plate at VREF, and a run starts the parked C
       plate at VSS and at VDD before RANGE falls.
     - ``startup`` (``core_start_us``, project row ``core_range_startup``)
     - Fixed. ``core_start_us`` is 5.1 us at tt and 6.2 us at worst (ss_hot), with the core extracted.
       The parked plate was first released at 2 ns, and its keeper brought it to VREF long before RANGE
       fell, so both RANGE cases started from VREF. The bench now holds it at the rail until RANGE falls.

Review of the first cut
-----------------------

The first cut was simulated beyond its sign-off runs (20 seeds at ss_hot and ff_cold, and crossings of
the operating range, schematic), which found T1 to T3. The revised plan was then read again, by hand
calculation, which found T4 to T8. T6 to T8 concern the model and the tuning-loop controller, which come
with the next step.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - T1
     - Over 20 seeds at ff_cold, Q falls to 2.38 and the gain at f0 reaches +3.1 dB; at ss_hot Q reaches
       4.58 and the gain -2.24 dB. The locked seed rows run at tt only.
     - fatal
     - A budget of mean plus 3 sigma of Rs at each corner (T4), with matching from degeneration (T5).
     - project rows ``q_r0_mismatch_extremes``, ``q_r1_mismatch_extremes``,
       ``gain_r0_mismatch_extremes``, ``gain_r1_mismatch_extremes``
     - Met on the extracted core. The bottom mirror at four times its area and a series element on the C
       units that follows the lag over the corners (design notes, Mismatch at the corner extremes) hold
       both gain rows and both Q rows over the seeds. At ff_cold the gain reaches +0.81 dB and Q falls
       to 2.64 (clean-clone CI run at commit a5faca5).
   * - T2
     - The mirror input cascodes fall into triode with Itune placed at ff, 125 C, 2.7 V (-75 mV), and
       come near it at tt and with ss devices and bcs passives at 125 C, 2.7 V.
     - serious
     - Cascode gates from Sooch stacks fed by an Itune copy at the mirrors' density, wider cascodes.
     - project row ``sat_margin_hot_2v7``, the crossing runs (``doc/crossings.md``)
     - Fixed. 83 mV at ff, 125 C, 2.7 V and 125 mV at tt, 125 C, 2.7 V on the extracted core.
   * - T3
     - The crossings of the operating range had not been run.
     - serious
     - ``make crossings`` runs each block's shortest bench at eight crossings and records the figures.
     - ``doc/crossings.md``
     - Run and recorded on the extracted core. Every block works at the eight crossings, and Q, gain,
       f0 coverage, start-up and phase margin hold. The op bench first read 42.7 mV at ff, wcs, -40 C,
       3.6 V, which a weaker replica in the VCASP stack mended (72 mV). The core's own Re(Zin) row, first
       taken at a fixed 18 uA, missed at four crossings at 125 C. It now places Itune on the carrier and
       holds at all eight (``doc/crossings.md``).
   * - T4
     - With sigma(Rs) cut to 130 ohm but the corner means left at +290 ohm (ss_hot) and -185 ohm
       (ff_cold), a 3-sigma seed still misses the gain row at both corners.
     - serious
     - Budget each corner as its mean plus 3 sigma and centre every mean near +170 ohm.
     - the T1 rows, project rows ``core_series_r0`` and ``core_series_r1``
     - Partly met. A triode series element gated from an Itune copy follows the lag, so the means sit
       at +132 to +200 ohm at tt, ss_hot and ss_cold. ff_cold is held at +40 to +59 ohm on purpose,
       because its Q row has the least room. sigma(Rs) is 87 ohm at ss_hot and 136 to 137 ohm at
       ss_cold, but 140.3 and 215 ohm at tt and ff_cold, over the 140 ohm budget (core bench over 20
       seeds, extracted core). Both stand in the pending list.
   * - T5
     - Cutting sigma threefold by mirror area alone multiplies the shared mirror lag, which the C units'
       series rppd cancels at one corner only.
     - serious
     - Degeneration first, area second.
     - the T1 rows, ``tune`` at ss_hot, core rows
     - Followed. Four times the area on the worst mirror cut its share by under a fifth; degeneration
       was kept.
   * - T6
     - The drawn core is one flat cell, so the model's block runs cannot take the followers apart.
     - serious
     - Parameterise the model by the core's two-port admittances between T and P on the extracted core.
     - ``model`` (``model_f0``) at the four corners, extracted core
     - Met. The model's f0 lies within 0.52 % of the transistors' at 16 points (the span's ends and six
       points between the tables' points in each range) at every corner (``make model-params``). The schematic followers' Rx, alpha, beta and
       gamma are printed beside it.
   * - T7
     - At ss_hot the lowest code reads about -6 mV at the strobe, so a few mV of offset locks the loop
       near f0/3, and the strobe's zero sits 1 to 3 % above f0.
     - serious
     - Compare OUT with its own low-passed mean, fail unless the first strobes read negative, and allow
       for the lock bias.
     - ``ctrl_sim`` with offsets of both signs
     - Fixed. Code 0 reads -9.3 mV at ss_hot in the model, every lock with offsets of +5 and -5 mV lies
       within a code step of the biased zero at the four corners, and a -50 mV offset fails at code 0.
       The lock sits 1.4 % to 3.0 % above the carrier (``ctrl_sim``, model).
   * - T8
     - The controller has no EN input, so EN, RANGE changes and power-up leave a stale lock.
     - serious
     - EN port, restart on EN, RANGE, start or reset, first strobe after the start-up times.
     - ``ctrl_sim`` sequences
     - Fixed. Power-up, and EN, reset, start and RANGE in the middle of a search, relock at the power-up
       code at every corner (``ctrl_sim``, model).

Review of the third landing and of the later steps
--------------------------------------------------

The landed filter was run beyond its sign-off (a second draw of 20 seeds at ss_hot, ss_cold and
ff_cold, six more corners, and its waveforms), which found V1 and V2. The plan's later steps were then
read by hand calculation, which found U1 to U5. U1 to U5 concern the self-tuned mode, built in the
sixth step.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - V1
     - The main, idd and startup benches reached their operating point only by ngspice's transient
       fallback, which leaves floating nodes and latches where they fell.
     - serious
     - Find the cause and mend it, or show that the fallback's state is the intended start.
     - ``main``, ``idd``, ``startup`` at every corner
     - Fixed. The open ITUNE pin was pulled to about -24 V by the fixture's ideal sink, OUT floated
       between the buffer's off devices, and the followers' shifter and mirror nodes floated in power-down.
       The fixture's sink has a compliance diode, the buffer holds OUT at VSS and the followers clamp
       their nodes while EN is low, and the startup bench starts its guesses and its parked plate from
       the supply it starts with (design notes, Benches).
   * - V2
     - The model's THD at 100 mV read 2 to 10 dB better than the thd bench, while the transistors'
       spectrum at ff_cold, range 1, is mostly second harmonic.
     - serious
     - Model P's current as a joint function of T and P, and the pair's imbalance.
     - ``make model-thd`` beside the thd bench
     - Met. A cross term from a grid of DC sweeps and a skew term of the voltage follower's halves at
       speed brought the model within 1.3 dB of the thd bench at every corner in both ranges on the
       drawing before the clamps. On the present drawing the skew current lags its basis by 8 to 32 ns,
       and with that lag fitted the model lies within 2.4 dB of the thd bench at every corner and range
       (within 0.4 dB in range 1). It still reads better in range 0, where the skew's frequency
       dependence is assumed, not measured (Model THD against input amplitude, design notes). With
       every leaf block drawn and extracted it lies within 2.5 dB (within 0.6 dB in range 1,
       ``make model-thd`` on the clean-clone CI run at commit 2461059).
   * - U1
     - A comparator latched on CLK hands the controller, where ``ref`` rises, the decision of 25 ns
       before VIN steps, which moves the strobe's zero by +5.4 % in range 1 at tt.
     - serious
     - Latch on the level-shifted ``ref`` edge and count the remaining skew in the lock budget.
     - ``lock``, ``ctrl_sim`` with the latch modelled
     - Fixed. The comparator's latch is strobed by the level-shifted REF, the same net that switches
       the filter's input, and holds its decision until the next edge; the controller reads it eight
       clocks later. Its strobe is held back so that it reads IN 0.58 ns before to 2.90 ns after REF's
       edge (its own row, ``cmp_aperture``, extracted layout), which centres the lock's window, and the design
       notes count that aperture against the buffer's lag in the lock budget. ctrl_sim models the latch (decision at the edge, shown 60 ns later).
   * - U2
     - Keeping the first positive code puts the lock between the strobe's zero and one step above it,
       up to +4.5 % at ff_cold, range 1.
     - serious
     - Keep the last negative code and trim the latch instant to centre the lock.
     - ``lock``, ``ctrl_sim``
     - Fixed in the controller: the search keeps the code before the first positive vote, and ctrl_sim
       checks that each lock is the last code under the solved zero. With the transistor DAC's law the
       model's locks lie within -0.5 to +2.0 % of the carrier (offsets of +/-2.5 mV included). The
       comparator's strobe is trimmed by a slow inverter pair; the budget's window is -1.7 to +2.5 %.
   * - U3
     - Nothing waits for VDD: with a 1 ms VDD ramp the search ends near 1.6 V, and with VDDD low the
       up-shifters can hold TUNE high while AUTO is low.
     - serious
     - Gate the controller's en with a VDD-good flag and count the wait from it, gate TUNE and the DAC in
       the VDD domain, and define every up-shifter's output while VDDD is low.
     - ``make lock-cases``, ``lock`` from a VDD ramp
     - Built. The controller's en is EN and AUTO and VGOOD, which rises at VDD of 2.36 to 2.56 V
       (schematic) and needs the bias running; the wait counts from it. TUNE, REF, PRE and the DAC are
       gated by ACT (AUTO and EN and VDDD present) in the VDD domain, and with VDDD at 0 every
       up-shifter's output is low (``lvl_undefined`` = 0 at every corner). On the drawn level shifters
       EN_D first pulsed once near VDD = 0.6 V on a 1 ms ramp at tt; a weak pull-down on VGOOD gated by
       VDDD now holds it low, and every row of the block is met on its extracted layout at all four
       corners (`signoff run signoff/ocobpf_lvl.toml`). ``make lock-cases`` has not been run.
   * - U4
     - The comparator's mean starts from 0 V and still sits 30 to 45 mV below OUT at the first vote, so
       every power-up at ss_hot ends in FAIL.
     - serious
     - Precharge the mean to OUT during the wait, and count its ripple as a known term.
     - ``lock`` from power-up at ss_hot, comparator bench
     - Fixed. During the wait the controller holds ``ref`` low and raises ``precharge``, which ties the
       mean to OUT, so the first vote reads the square wave alone. ctrl_sim models it; the lock bench
       runs at tt in CI, and at ss_hot only by ``make lock-corners``, which has not been run.
   * - U5
     - A 40 MHz CLK in the analog netlist makes the lock run 16 to 23 CPU minutes a corner.
     - serious
     - Keep CLK inside the co-simulation and latch on ``ref``, so the netlist sees only its edges.
     - ``lock`` CPU time printed by CI
     - Built as planned: CLK stays in Icarus and the netlist sees only the controller's output edges.
       The estimate did not hold. XSPICE lowers trtol to 1 when an A device is present, which took
       about five times the time points; with ``xtrtol = 7`` a search in range 1 took 50 CPU minutes at
       tt (scratch run; the whole filter costs 45 to 75 ms of CPU a time point). CI runs both ranges at
       tt and prints their CPU time (4,801 s of ngspice analysis time for range 0's search and its AC
       run, and 484 s for range 1 up to its stop, in the clean-clone CI run at commit a9e5cce); the
       other corners are left to ``make lock-corners``.

Review of the margins landing
-----------------------------

The landed filter was run beyond its sign-off (a second draw of 20 seeds at ss_hot, ss_cold and
ff_cold on the extracted core, six more corners on thd, op and ac, and the fault times of CI), which
found W1 to W4. Each was answered in the step that draws the remaining blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - W1
     - The planted start-up fault reran the whole filter's start-up bench at four corners, 12 to 15
       minutes of a 43-minute CI run.
     - serious
     - The drawn bias's own configuration holds the bias start-up on the bias alone as its row, and
       the fault aims at it. The filter's start-up rows stay.
     - ``bias_alone_startup`` in ``signoff/ocobpf_bias.toml``, CI's wall time per configuration
     - Fixed. The fault removes the start-up devices from the bias's schematic and drawing, LVS still
       matches, and the row reads 51 us against 20 us at every corner. The bias's whole configuration,
       fault included, took 243 s beside the filter's configuration in the clean-clone CI run at commit
       2461059, its fault 118 s of that, where the filter's start-up fault had taken 12 to 15 minutes.
   * - W2
     - The model's Q at 50 uA in range 1 read up to 38.6 % high at ff_cold, while the controller's
       bench searches the whole span on this model.
     - serious
     - Regenerate the parameters with every block drawn and find the cause.
     - ``model`` at four corners, ``ctrl_sim``
     - Fixed. The model added the P node's own fitted capacitance to the C bank behind the bank's
       series resistance. At the top of the span that capacitance fits large and negative (-12.9 pF at
       ff_cold, 50 uA), so the bank's loss fell to a third and Q rose. The two-port with the same fitted
       forms, solved in the frequency domain, gives Q within 1.4 % of the transistors there. Each node
       now takes the series R and C that have the admittance of the bank branch beside its own
       capacitance at resonance. With the parameters regenerated on the five drawn blocks, the model's
       Q lies within 1.6 % and its gain within 0.12 dB of the transistors over the whole span at every
       corner (f0 within 0.74 %, ``make model-params``), and ``ctrl_sim`` has no failure.
   * - W3
     - The datasheet's opening said that the controller locks f0 to the clock, which has run only
       around the model.
     - minor
     - Say what runs today.
     - reading the datasheet
     - Fixed. The opening says that f0 is placed by the ITUNE pin today, and that the controller has
       been simulated around the model with a behavioural front only.
   * - W4
     - Over 20 seeds Q at ff_cold fell to 2.64 in range 0 with the core alone extracted, 0.14 above the
       limit, and the drawn banks add capacitance on P and on the triodes' node.
     - watch
     - Record Q and the gain over the seeds at ff_cold before and after the drawing, and mend a loss in
       the layout first.
     - ``q_r0_mismatch_extremes`` and the other seeds rows
     - Recorded, not mended. Over 20 seeds at ff_cold the lowest Q rose from 2.64 to 2.69 (range 0) and
       from 2.70 to 2.79 (range 1), and the highest gain at f0 rose from +0.74 to +0.85 dB and from
       +0.81 to +0.93 dB, 0.07 dB under the limit (clean-clone CI runs, core alone extracted and all
       blocks extracted). The core's Re(Zin) at ff_cold in range 1 fell from 44.1 to 31.7 ohm with the
       other blocks extracted. The bank's parasitic capacitance on P accounts for about 3 ohm of it,
       and the rest was not traced to a layout element (design notes, The rest drawn).

Review of the datasheet
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 16 16

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - D1
     - The supply figure omits its conditions: an uncascoded Itune sink, or Itune held off its 3.3 V
       placement, shifts f0 by more than 3 %.
     - minor
     - State both conditions.
     - reading the datasheet
     - Fixed (cases 1 and 2): Pins table, Characteristics, README row.

Planted faults
--------------

Each planted fault is a patch in ``tests/faults/`` that sign-off applies to a copy of the project, and the
named row must fail there. The last column gives how far the fault moves the figures, from runs made on a
copy with the patch applied (``signoff sim`` at tt, by hand, except where CI's own fault run is named).

.. list-table::
   :header-rows: 1
   :widths: 20 30 14 36

   * - Patch
     - Slip
     - Must fail
     - Effect
   * - ``no_startup.patch``
     - The bias's start-up devices removed, from its schematic and its drawing.
     - ``bias_alone_startup`` (configuration of the bias)
     - The start-up of the bias alone reads 51 us against 20 us at every corner, from the case where EN
       rises with VDD up. On the two VDD ramps the bias still starts without them.
   * - ``crossed_x_gates.patch``
     - The two followers' XMO4 units given each other's gate net in the drawn core.
     - LVS of ``ocobpf_core``
     - LVS reports the mismatch.
   * - ``cf_switch_swapped.patch``
     - The Cf bank's switch with w and l swapped on both devices, in the schematic and the drawing, so
       the switched Cf unit is left hanging in range 0.
     - ``q_r0``
     - On the drawn bank, Q in range 0 falls from 3.41 to 1.70 at tt (``ac`` on a patched copy), with
       Itune placed at 11.3 uA instead of 19.5 uA. On the schematic bank it fell from 3.57 to 1.75, and
       the model took the fault from its own bank run: at Itune 19.2 uA its Q in range 0 fell
       from 3.56 to 2.26 (transistors 3.58 to 2.39), and its worst errors against the transistors move
       from +0.32 to +0.67 % in f0, from -2.3 to -22 % in Q and from -0.15 to -2.3 dB in gain, because the
       bank is read as one series R and C at 1.25 MHz, which a nearly open switch does not follow over
       the Itune span (``model`` at tt). Range 1 does not move.
   * - ``reference_phase_swapped.patch``
     - The NAND gates that drive the reference switches take each other's phase of REF, in the input
       block's schematic and drawing, so the filter's input sits on the low tap while REF is high.
     - ``reference_amplitude`` (configuration of the input block)
     - The tuning square wave is upside down, and its amplitude reads about -200 % of VDD/60 against
       +/-10 % (first CI fault run: the bench stopped without a figure, which signoff does not count as
       a failure, so the measurement now gives the signed amplitude).
   * - ``mid_code_start.patch``
     - The tuning search starts at code 32 instead of code 0.
     - ``logic_bench``
     - ``ctrl_sim`` reads 176 failures against 0 (model, four corners). Every search fails the check that
       it begins at code 0, and at ff_cold, where code 32 already lies above the carrier, every search
       that must lock fails at code 32 instead.

Changes after the review
------------------------

The first cut changed three block interfaces from the plan, and these changes were not put through a
second review: ``ocobpf_cbank`` takes VREF for the keepers of its parked units, ``ocobpf_buf`` brings its
inverting input out as FB so that the loop can be broken in its bench (the top ties FB to OUT), and the
Itune replica in ``ocobpf_bias`` is W/L 80 so that the followers' copies keep a small Vdsat at 50 uA.

Later, ``ocobpf_cbank`` took VC as well, because the series elements of its C units take their gate
drive from an Itune copy, and the core bench now places Itune on the carrier instead of holding 18 uA.
