`timescale 1ns/1ps

// Icarus cannot hand a string parameter down by name, so the parameter files are macros.
`ifndef PARAM_DIR
`define PARAM_DIR model/params
`endif
`define PARAMS_FILE(CORNER_NAME) `"`PARAM_DIR/CORNER_NAME.txt`"
`define DAC_FILE(CORNER_NAME) `"`PARAM_DIR/dac_``CORNER_NAME.txt`"

// Self-checking testbench of the tuning-loop controller around the biquad model at one corner.
module ocobpf_tune_tb;
  parameter int  CORNER   = 0;       // 0 tt, 1 ss_hot, 2 ss_cold, 3 ff_cold
  parameter int  CASES    = 0;       // 0 restarts, 1 strobe
  parameter real STEP_NS  = 2.5;
  parameter real LIMIT_US = 1500.0;

  // The clock edges sit 0.3 ns off the model's step grid, so the sampled sign never races a model step.
  logic clk = 1'b0;
  initial begin
    #0.3;
    forever #12.5 clk = ~clk;
  end

  ocobpf_tune_corner #(.INDEX(CORNER), .CASES(CASES), .STEP_NS(STEP_NS)) bench (.clk);

  task automatic summary(input bit timed_out);
    int failures;
    failures = bench.failures;
    if (timed_out) begin
      $display("FAIL %s %0.3f us: the %s cases did not finish within %0.0f us", bench.corner,
               $realtime / 1000.0, bench.cases, LIMIT_US);
      $display("ctrl_sim timeout at %0.0f us", LIMIT_US);
      failures++;
    end
    $display("ctrl_sim summary: corner=%s cases=%s checks=%0d failures=%0d unknown_outputs=%0d",
             bench.corner, bench.cases, bench.checks, failures, bench.unknown_outputs);
    $finish;
  endtask

  initial begin
    wait (bench.finished);
    #100;
    summary(1'b0);
  end

  initial begin
    #(LIMIT_US * 1000.0);
    summary(1'b1);
  end
endmodule


// one corner: controller, model, behavioural front end and the cases
module ocobpf_tune_corner #(
  parameter int  INDEX   = 0,
  parameter int  CASES   = 0,
  parameter real STEP_NS = 2.5
) (
  input logic clk
);
  string corner, cases;

  initial begin
    case (INDEX)
      0: corner = "tt";
      1: corner = "ss_hot";
      2: corner = "ss_cold";
      3: corner = "ff_cold";
      default: corner = "none";
    endcase
    if (CASES == 0) cases = "restarts";
    else cases = "strobe";
  end

  localparam real PI          = 3.141592653589793;
  // VIN = VREF +/- SWING in tune mode, from a divider: VDD/60 at each corner's supply
  localparam real SWING       = (INDEX == 1 || INDEX == 2) ? 2.7 / 60.0 : (INDEX == 3 ? 3.6 / 60.0 : 3.3 / 60.0);
  localparam real MEAN_TAU_NS = 10000.0;  // the comparator's mean filter
  localparam real DECISION_NS = 60.0;     // from the ref edge to the comparator's output
  localparam real CLOCK_HZ    = 40e6;
  localparam real SEARCH_US   = 400.0;    // longest wait for done or fail
  localparam real STARTUP_US  = 10.0;     // code must still be 0 this long after a restart
  localparam int  HOLD_CYCLES = 200;
  localparam real LARGE_SIGNAL = 0.005;

  typedef enum int {LOCK, FAIL_BOTTOM, FAIL_TOP} outcome_t;
  typedef enum int {COMPARATOR, STUCK_HIGH, STUCK_LOW} sign_source_t;

  // controller
  logic       rst_n, en, start, range;
  logic       sign, reference, tune_mode, precharge, done, fail;
  logic [5:0] code;

  ocobpf_tune dut (
    .clk, .rst_n, .en, .start, .range, .sign,
    .\ref (reference), .tune_mode, .precharge, .code, .done, .fail
  );

  // model
  real itune, vin, vt, vout, vref, f0_hz, q, buf_delay_s;

  case (INDEX)
    0: begin : tt
      ocobpf_biquad #(.PARAMS(`PARAMS_FILE(tt)), .STEP_NS(STEP_NS)) model (
        .en, .range, .itune, .vin, .vt, .vout, .vref, .f0_hz, .q, .buf_delay_s
      );
    end
    1: begin : ss_hot
      ocobpf_biquad #(.PARAMS(`PARAMS_FILE(ss_hot)), .STEP_NS(STEP_NS)) model (
        .en, .range, .itune, .vin, .vt, .vout, .vref, .f0_hz, .q, .buf_delay_s
      );
    end
    2: begin : ss_cold
      ocobpf_biquad #(.PARAMS(`PARAMS_FILE(ss_cold)), .STEP_NS(STEP_NS)) model (
        .en, .range, .itune, .vin, .vt, .vout, .vref, .f0_hz, .q, .buf_delay_s
      );
    end
    3: begin : ff_cold
      ocobpf_biquad #(.PARAMS(`PARAMS_FILE(ff_cold)), .STEP_NS(STEP_NS)) model (
        .en, .range, .itune, .vin, .vt, .vout, .vref, .f0_hz, .q, .buf_delay_s
      );
    end
    default: begin : no_corner
      initial $fatal(1, "ctrl_sim: no corner %0d", INDEX);
    end
  endcase

  // Itune DAC: the transistor DAC's current at each code, from its bench at this corner
  real dac_law[64];
  bit  dac_read = 1'b0;

  task automatic read_dac_law(input string path);
    int    file, code_read, count;
    real   amps;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "ctrl_sim: no DAC law %s", path);
    count = 0;
    while (!$feof(file)) begin
      if ($fgets(line, file) == 0) break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "c") continue;
      if ($sscanf(line, "%d %f", code_read, amps) != 2 || code_read != count || !(amps > 0.0))
        $fatal(1, "ctrl_sim: garbled line %0d of %s: %s", count, path, line);
      dac_law[count] = amps;
      count++;
      if (count == 64) break;
    end
    $fclose(file);
    if (count != 64) $fatal(1, "ctrl_sim: %s holds %0d codes, not 64", path, count);
    dac_read = 1'b1;
  endtask

  initial begin
    case (INDEX)
      0: read_dac_law(`DAC_FILE(tt));
      1: read_dac_law(`DAC_FILE(ss_hot));
      2: read_dac_law(`DAC_FILE(ss_cold));
      3: read_dac_law(`DAC_FILE(ff_cold));
      default: ;
    endcase
  end

  function automatic real dac(input int value);
    return dac_law[value];
  endfunction

  logic probing = 1'b0;
  real  probe_itune;

  always @* itune = probing ? probe_itune : dac(code);

  // reference switch
  always @* begin
    if (!tune_mode) vin = vref;
    else if (reference) vin = vref + SWING;
    else vin = vref - SWING;
  end

  // comparator against the low-passed mean of OUT, plus its offset
  real          mean, offset = 0.0;
  sign_source_t sign_source = COMPARATOR;

  initial begin : mean_filter
    real alpha;
    alpha = 1.0 - $exp(-STEP_NS / MEAN_TAU_NS);
    mean = 0.0;
    #(STEP_NS * 1.5);
    mean = vout;
    forever begin
      #(STEP_NS);
      if (precharge) mean = vout;
      else mean = mean + (vout - mean) * alpha;
    end
  end

  // The comparator decides on OUT at the rising edge of ref, the instant VIN steps, and holds the
  // decision until the next edge.
  logic decision = 1'b0;
  always @(posedge reference) begin : latch
    logic taken;
    taken = (vout - mean - offset) > 0.0;
    #(DECISION_NS) decision = taken;
  end
  always_comb begin
    case (sign_source)
      STUCK_HIGH: sign = 1'b1;
      STUCK_LOW:  sign = 1'b0;
      default:    sign = decision;
    endcase
  end

  // OUT's swing over each reference period, and the comparator's input at each strobe
  real out_high = 0.0, out_low = 0.0, amplitude = 0.0, reading = 0.0, bottom_reading = 0.0;
  int  amplitude_code = 0;

  always @(vout) begin
    if (vout > out_high) out_high = vout;
    if (vout < out_low) out_low = vout;
  end

  always @(posedge reference) begin
    amplitude = (out_high - out_low) / 2.0;
    amplitude_code = code;
    reading   = vout - mean - offset;
    out_high  = vout;
    out_low   = vout;
    if (code == 6'd0) bottom_reading = reading;
  end

  // unknown outputs at every clock once reset has been asserted
  // Icarus's $isunknown reads a concatenation of known bits as unknown, so the XOR is checked instead.
  int unknown_outputs = 0;
  bit reset_seen = 1'b0;

  always @(negedge rst_n) reset_seen = 1'b1;

  always @(negedge clk) begin
    if (reset_seen && (^{reference, tune_mode, precharge, code, done, fail}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 5)
        $display("UNKNOWN %s %0.3f us: unknown output (ref %b tune_mode %b precharge %b code %b done %b fail %b)",
                 corner, $realtime / 1000.0, reference, tune_mode, precharge, code, done, fail);
    end
  end

  // checks
  int checks = 0, failures = 0;
  bit finished = 1'b0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s %0.3f us: %s", corner, $realtime / 1000.0, what);
    end
  endtask

  task automatic expect_parked(input string name);
    check(!tune_mode && !reference && !precharge && code == 6'd0 && !done && !fail,
          $sformatf("%s: not parked (tune_mode %b ref %b code %0d done %b fail %b)", name,
                    tune_mode, reference, code, done, fail));
  endtask

  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    repeat (3) @(negedge clk);
    start = 1'b0;
  endtask

  // Called just after the event that starts a search. Returns about 11 us later.
  real search_began;

  task automatic begin_search(input string name);
    real first_edge, period, expected;
    search_began = $realtime;
    repeat (6) @(negedge clk);
    check(tune_mode && !done && !fail && code == 6'd0,
          $sformatf("%s: search not started (tune_mode %b code %0d done %b fail %b)", name,
                    tune_mode, code, done, fail));

    #(search_began + STARTUP_US * 1000.0 - $realtime);
    check(tune_mode && code == 6'd0,
          $sformatf("%s: code %0d before the start-up wait is over", name, code));

    @(posedge reference);
    first_edge = $realtime;
    @(posedge reference);
    period   = $realtime - first_edge;
    expected = (range ? 16.0 : 32.0) * 1e9 / CLOCK_HZ;
    check(period > expected - 1.0 && period < expected + 1.0,
          $sformatf("%s: ref period %0.1f ns, expected %0.1f ns", name, period, expected));
  endtask

  task automatic expect_under_way(input string name);
    check(tune_mode && code != 6'd0 && !done && !fail,
          $sformatf("%s: no search under way (tune_mode %b code %0d)", name, tune_mode, code));
  endtask

  // First guess at the lock, from the model's q and buffer lag at the locked code.
  // The strobe reads OUT just before VIN steps up, and in the periodic response of the biquad to a
  // square wave that reading is zero where the reference equals the damped frequency
  // f0*sqrt(1 - 1/(4q^2)). A lag d then asks the tank for a lead of 2*pi*f*d, which it has only with
  // f0 above the reference, by pi*f*d/q. Both put the lock above the reference.
  // The lag is the buffer's plus half a model step, because OUT is read up to a step late and the
  // trapezoidal rule spreads VIN's edge over the step that follows it.
  // The comparator's offset and the mean filter's ripple (OUT's swing over 2*pi*f*tau, low at the
  // strobe) move it by (offset/swing - 1/(2*pi*f*tau))/(2q).
  function automatic real first_order_lock(input real f_ref, input real q_lock, input real delay,
                                           input real swing, input real comparator_offset);
    real damped, buffer, comparator;
    damped     = 1.0 / $sqrt(1.0 - 1.0 / (4.0 * q_lock * q_lock));
    buffer     = 1.0 + PI * f_ref * delay / q_lock;
    comparator = 1.0 + (comparator_offset / swing - 1e9 / (2.0 * PI * f_ref * MEAN_TAU_NS)) /
                       (2.0 * q_lock);
    return f_ref * damped * buffer * comparator;
  endfunction

  // Strobe reading of a band-pass with unit peak gain, driven by a +/-1 square wave at f_ref and seen
  // through the lag. Over the half period after a rising edge OUT is Im(c*exp(p*t)), with p the
  // tank's pole, and the mean's ripple is the integral of OUT over tau.
  task automatic strobe_response(input real f0, input real q_tank, input real f_ref,
                                 input real delay, output real reading, output real swing);
    real w0, alpha, wd, half, decay, k, d_re, d_im, d_mag, c_re, c_im, u_re, u_im, t, e, v;
    real integral, integral_0, integral_half;
    w0    = 2.0 * PI * f0;
    alpha = w0 / (2.0 * q_tank);
    wd    = w0 * $sqrt(1.0 - 1.0 / (4.0 * q_tank * q_tank));
    half  = 0.5 / f_ref;

    // c = 2*(w0/q)/wd / (1 + exp(p*half))
    decay = $exp(-alpha * half);
    d_re  = 1.0 + decay * $cos(wd * half);
    d_im  = decay * $sin(wd * half);
    d_mag = d_re * d_re + d_im * d_im;
    k     = 2.0 * w0 / (q_tank * wd);
    c_re  = k * d_re / d_mag;
    c_im  = -k * d_im / d_mag;

    // u = c/p, with |p| = w0
    u_re = (-alpha * c_re + wd * c_im) / (w0 * w0);
    u_im = (-alpha * c_im - wd * c_re) / (w0 * w0);

    // peak of the half period
    swing = 0.0;
    for (int n = 0; n <= 2000; n++) begin
      t = half * n / 2000.0;
      v = $exp(-alpha * t) * (c_re * $sin(wd * t) + c_im * $cos(wd * t));
      if ($abs(v) > swing) swing = $abs(v);
    end

    // OUT falls as the mirror of its first half, so it reads -v at half - delay after the last edge
    integral_0    = u_im;
    integral_half = decay * (u_re * $sin(wd * half) + u_im * $cos(wd * half));
    t = half - delay;
    e = $exp(-alpha * t);
    v = e * (c_re * $sin(wd * t) + c_im * $cos(wd * t));
    integral = e * (u_re * $sin(wd * t) + u_im * $cos(wd * t)) - 0.5 * (integral_0 + integral_half);
    reading = -v + integral / (MEAN_TAU_NS * 1e-9);
  endtask

  // Expected lock, where the strobe reading equals the offset. The first-order guess leaves out terms
  // of second order in the detuning and the change of q between the zero and the locked code, which
  // put it up to 0.12 of a code step off, so the strobe's periodic response is solved instead. The
  // swing, read at f_swing, scales the reading. q is taken in proportion to f0, as in a tank whose C
  // and R stay put while Itune moves L.
  task automatic expected_lock(input real f_ref, input real q_lock, input real f_lock,
                               input real delay, input real swing, input real f_swing,
                               input real comparator_offset, output real f);
    real unit_swing, target, f_prev, f_next, g_prev, g;
    strobe_response(f_swing, q_lock * f_swing / f_lock, f_ref, delay, g, unit_swing);
    target = comparator_offset / swing * unit_swing;

    // secant from the first-order guess
    f_prev = first_order_lock(f_ref, q_lock, delay, swing, comparator_offset);
    f      = 1.001 * f_prev;
    strobe_response(f_prev, q_lock * f_prev / f_lock, f_ref, delay, g_prev, unit_swing);
    g_prev = g_prev - target;
    for (int n = 0; n < 30; n++) begin
      strobe_response(f, q_lock * f / f_lock, f_ref, delay, g, unit_swing);
      g = g - target;
      if (g == g_prev) break;
      f_next = f - g * (f - f_prev) / (g - g_prev);
      f_prev = f;
      g_prev = g;
      f = f_next;
      if ($abs(f - f_prev) < 1e-9 * f) break;
    end
  endtask

  // f0 of the model at another code, read by moving the DAC for a few steps after the lock
  task automatic probe_f0(input int value, output real f0);
    probe_itune = dac(value);
    probing = 1'b1;
    #(3.0 * STEP_NS);
    f0 = f0_hz;
    probing = 1'b0;
    #(3.0 * STEP_NS);
  endtask

  task automatic check_lock(input string name);
    real f_ref, f_lock, q_lock, delay, swing, f_swing, f_expected, f_below, f_above, error_pct,
         step_pct;
    int  locked;
    locked = code;
    f_ref  = CLOCK_HZ / (range ? 16.0 : 32.0);
    f_lock = f0_hz;
    q_lock = q;
    delay  = buf_delay_s + 0.5e-9 * STEP_NS;
    swing  = amplitude;
    check(swing > 1e-3, $sformatf("%s: OUT swing %0.2f mV at the last strobe", name, swing * 1e3));
    if (swing <= 1e-3) swing = 1e-3;

    // A lock that follows a vote at the code below holds no strobe of its own, so the swing was read
    // at that code.
    f_swing = f_lock;
    if (amplitude_code != locked) probe_f0(amplitude_code, f_swing);
    expected_lock(f_ref, q_lock, f_lock, delay, swing, f_swing, offset, f_expected);

    if (locked > 0) probe_f0(locked - 1, f_below);
    if (locked < 63) probe_f0(locked + 1, f_above);
    if (locked == 0) f_below = f_lock * f_lock / f_above;
    if (locked == 63) f_above = f_lock * f_lock / f_below;

    error_pct = 100.0 * (f_lock / f_expected - 1.0);
    step_pct  = 100.0 * (f_above / f_lock - 1.0);
    $display("LOCK %s | %s | code %0d | f0 %0.4f MHz | expected %0.4f MHz (carrier %+0.2f %%) | error %+0.2f %% | step %0.2f %% | q %0.2f | lag %0.2f ns | swing %0.2f mV | code 0 read %+0.2f mV | %0.1f us",
             corner, name, locked, f_lock / 1e6, f_expected / 1e6,
             100.0 * (f_expected / f_ref - 1.0), error_pct, step_pct, q_lock, delay * 1e9,
             swing * 1e3, bottom_reading * 1e3, ($realtime - search_began) / 1000.0);
    // The expected lock is solved for a linear tank. At ff_cold the model's f0 falls a little with OUT's
    // swing, so its zero sits up to 0.4 % under the linear one; the window allows 0.5 %.
    check(f_lock <= f_expected * (1.0 + LARGE_SIGNAL) && f_expected <= f_above * (1.0 + LARGE_SIGNAL),
          $sformatf("%s: locked f0 %0.4f MHz at code %0d is not the last code under %0.4f MHz (code above it %0.4f MHz)",
                    name, f_lock / 1e6, locked, f_expected / 1e6, f_above / 1e6));
  endtask

  // Waits for done or fail and checks the outcome, the lock and that the result is held.
  task automatic finish_search(input string name, input outcome_t outcome);
    int   cycles, held_code;
    logic held_done, held_fail;
    cycles = 0;
    while (!done && !fail && cycles < int'(SEARCH_US * CLOCK_HZ / 1e6)) begin
      @(negedge clk);
      cycles++;
      if (tune_mode && (done || fail)) begin
        check(1'b0, $sformatf("%s: done or fail with tune_mode still high", name));
      end
    end
    if (!done && !fail) begin
      check(1'b0, $sformatf("%s: neither done nor fail within %0.0f us", name, SEARCH_US));
      return;
    end

    case (outcome)
      LOCK: begin
        check(done && !fail, $sformatf("%s: expected done, got fail at code %0d", name, code));
        if (done) check_lock(name);
      end
      FAIL_BOTTOM: begin
        check(fail && !done && code == 6'd0,
              $sformatf("%s: expected fail at code 0, got done %b fail %b code %0d", name, done,
                        fail, code));
        $display("RESULT %s | %s | fail at code %0d | %0.1f us", corner, name, code,
                 ($realtime - search_began) / 1000.0);
      end
      FAIL_TOP: begin
        check(fail && !done && code == 6'd63,
              $sformatf("%s: expected fail at code 63, got done %b fail %b code %0d", name, done,
                        fail, code));
        $display("RESULT %s | %s | fail at code %0d | %0.1f us", corner, name, code,
                 ($realtime - search_began) / 1000.0);
      end
    endcase

    held_code = code;
    held_done = done;
    held_fail = fail;
    repeat (HOLD_CYCLES) begin
      @(negedge clk);
      if (code != held_code || done != held_done || fail != held_fail || tune_mode || reference) begin
        check(1'b0, $sformatf("%s: result not held (code %0d done %b fail %b tune_mode %b ref %b)",
                              name, code, done, fail, tune_mode, reference));
        break;
      end
    end
  endtask

  task automatic search(input string name, input outcome_t outcome);
    begin_search(name);
    finish_search(name, outcome);
  endtask

  task automatic search_from_start(input string name, input outcome_t outcome);
    pulse_start();
    search(name, outcome);
  endtask

  // power-up: reset with the clock running and EN low, then EN
  task automatic power_up(input logic first_range);
    rst_n = 1'b1;
    en    = 1'b0;
    start = 1'b0;
    range = first_range;
    #5;
    rst_n = 1'b0;
    #200;
    expect_parked("during reset");
    rst_n = 1'b1;
    #1000;
    expect_parked("after reset with EN low");
    en = 1'b1;
    search($sformatf("power-up, range %0d", first_range), LOCK);
  endtask

  // A successive-approximation search would begin at mid-code. To see where such a start leads, the
  // code register is seeded during the start-up wait, and the controller's upward walk goes on from
  // there. The outcome is printed, not judged.
  logic [5:0] seed_code;

  task automatic mid_code(input int seed, input logic seed_range);
    int    cycles;
    real   f_ref, f_seed;
    string result;
    range = seed_range;
    repeat (8) @(negedge clk);
    pulse_start();
    search_began = $realtime;
    repeat (8) @(negedge clk);
    seed_code = 6'(seed);
    force dut.code = seed_code;
    @(negedge clk);
    release dut.code;
    #(3.0 * STEP_NS);
    f_ref  = CLOCK_HZ / (seed_range ? 16.0 : 32.0);
    f_seed = f0_hz;

    cycles = 0;
    while (!done && !fail && cycles < int'(SEARCH_US * CLOCK_HZ / 1e6)) begin
      @(negedge clk);
      cycles++;
    end
    #(3.0 * STEP_NS);
    if (done) result = "done";
    else if (fail) result = "fail";
    else result = "neither done nor fail";
    $display("MIDCODE %s | range %0d | from code %0d, f0 %0.4f MHz, %0.3f times the carrier | %s at code %0d, f0 %0.4f MHz, %0.3f times the carrier | last strobe read %+0.2f mV | %0.1f us",
             corner, seed_range, seed, f_seed / 1e6, f_seed / f_ref,
             result, code, f0_hz / 1e6,
             f0_hz / f_ref, reading * 1e3, ($realtime - search_began) / 1000.0);
  endtask

  // cases
  real offsets[2] = '{2.5e-3, -2.5e-3};

  initial begin : run_cases
    int relock_code;

    if (CASES == 0) begin
      power_up(1'b0);

      // restarts after a lock
      range = 1'b1;
      search("RANGE rises after the lock", LOCK);
      relock_code = code;
      search_from_start("start after the lock, range 1", LOCK);
      check(code >= relock_code - 1 && code <= relock_code + 1,
            $sformatf("start after the lock: code %0d, first lock %0d", code, relock_code));

      // EN falling and rising in the middle of a search
      pulse_start();
      begin_search("EN falls in a search");
      #40us;
      expect_under_way("EN falls in a search");
      en = 1'b0;
      repeat (4) @(negedge clk);
      expect_parked("EN low in a search");
      #5us;
      expect_parked("EN held low");
      en = 1'b1;
      search("EN rises again, range 1", LOCK);

      // reset in the middle of a search, EN held high
      pulse_start();
      begin_search("reset in a search");
      #40us;
      expect_under_way("reset in a search");
      #0.7;
      rst_n = 1'b0;
      #1;
      expect_parked("reset asserted in a search");
      #500;
      expect_parked("reset held in a search");
      rst_n = 1'b1;
      search("reset released with EN high, range 1", LOCK);

      // start in the middle of a search
      pulse_start();
      begin_search("start in a search");
      #40us;
      expect_under_way("start in a search");
      search_from_start("start in a search, range 1", LOCK);

      // RANGE falling in the middle of a search
      pulse_start();
      begin_search("RANGE falls in a search");
      #40us;
      expect_under_way("RANGE falls in a search");
      range = 1'b0;
      search("RANGE falls in a search, range 0", LOCK);

    end else begin
      power_up(1'b1);

      // comparator offsets of both signs at the strobe, both ranges
      foreach (offsets[i]) begin
        offset = offsets[i];
        for (int r = 0; r < 2; r++) begin
          range = r[0];
          search_from_start($sformatf("offset %+0.1f mV, range %0d", offset * 1e3, r), LOCK);
        end
      end
      offset = 0.0;

      // cases where fail is the right answer
      range = 1'b1;
      sign_source = STUCK_HIGH;
      search_from_start("sign stuck high", FAIL_BOTTOM);
      sign_source = STUCK_LOW;
      search_from_start("sign stuck low", FAIL_TOP);
      sign_source = COMPARATOR;
      offset = -SWING;
      search_from_start("offset of -Vsq", FAIL_BOTTOM);
      offset = 0.0;

      // searches from mid-code and from the top at ff_cold, where f0 spans the widest ratio
      if (INDEX == 3) begin
        for (int r = 0; r < 2; r++) begin
          mid_code(32, r[0]);
          mid_code(63, r[0]);
        end
      end
    end

    en = 1'b0;
    repeat (4) @(negedge clk);
    expect_parked("EN low at the end");
    finished = 1'b1;
  end
endmodule
