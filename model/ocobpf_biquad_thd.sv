`timescale 1ns/1ps

// THD record of the model: Itune placed so that the model's f0 sits on the carrier, then a sine at VIN
module ocobpf_biquad_thd #(parameter PARAMS = "");

  localparam real STEP_NS = 1.0;
  localparam real SETTLE_NS = 20000.0;
  localparam int  PERIODS = 10;

  string out;
  integer rng, fd, n, samples;
  real amplitude, carrier, low, high, middle, elapsed;

  logic en, range;
  real itune, vin, vt, vout, vref, f0_hz, q, buf_delay_s;

  ocobpf_biquad #(.PARAMS(PARAMS), .STEP_NS(STEP_NS)) dut (
    .en(en), .range(range), .itune(itune), .vin(vin), .vt(vt), .vout(vout), .vref(vref),
    .f0_hz(f0_hz), .q(q), .buf_delay_s(buf_delay_s));

  initial begin
    if (!$value$plusargs("range=%d", rng) || !$value$plusargs("amplitude=%g", amplitude) ||
        !$value$plusargs("out=%s", out))
      $fatal(1, "usage: +range=0|1 +amplitude=VOLTS +out=FILE");
    range = rng[0];
    carrier = rng ? 2.5e6 : 1.25e6;
    en = 1'b0;
    vin = 0.0;

    // Itune placed: bisection on log(Itune) over the DAC's span, f0 rises with Itune
    low = 5e-6;
    high = 50e-6;
    itune = low;
    #(2 * STEP_NS);
    if (f0_hz > carrier) $fatal(1, "f0 %g Hz at 5 uA already lies above the carrier", f0_hz);
    itune = high;
    #(2 * STEP_NS);
    if (f0_hz < carrier) $fatal(1, "f0 %g Hz at 50 uA still lies below the carrier", f0_hz);
    repeat (40) begin
      middle = $sqrt(low * high);
      itune = middle;
      #(2 * STEP_NS);
      if (f0_hz < carrier) low = middle;
      else high = middle;
    end
    itune = $sqrt(low * high);
    #(2 * STEP_NS);

    // start-up, then the sine
    vin = vref;
    en = 1'b1;
    wait (vout > vref + 0.05);
    wait (vout < vref + 0.05);
    fd = $fopen(out, "w");
    $fwrite(fd, "time vout\n");
    samples = $rtoi((SETTLE_NS + PERIODS / carrier * 1e9) / STEP_NS);
    for (n = 0; n <= samples; n++) begin
      elapsed = n * STEP_NS * 1e-9;
      vin = vref + amplitude * $sin(2.0 * 3.141592653589793 * carrier * elapsed);
      #(STEP_NS);
      if (n * STEP_NS >= SETTLE_NS) $fwrite(fd, "%.6e %.9e\n", elapsed, vout);
    end
    $fclose(fd);
    $display("thd done: itune %.6g A, f0 %.6g Hz, Q %.4g (small signal, model)", itune, f0_hz, q);
    $finish;
  end

endmodule
