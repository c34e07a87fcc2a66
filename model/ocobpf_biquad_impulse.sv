`timescale 1ns/1ps

// Impulse record of the model at one Itune and range, for its response against the transistors'
module ocobpf_biquad_impulse #(parameter PARAMS = "");

  localparam real STEP_NS = 1.0;
  localparam real RECORD_NS = 12000.0;
  localparam real PULSE_V = 0.01;

  string out;
  integer rng, fd, n;
  real current;

  logic en, range;
  real itune, vin, vt, vout, vref, f0_hz, q, buf_delay_s;
  real vt_rest, vout_rest;

  ocobpf_biquad #(.PARAMS(PARAMS), .STEP_NS(STEP_NS)) dut (
    .en(en), .range(range), .itune(itune), .vin(vin), .vt(vt), .vout(vout), .vref(vref),
    .f0_hz(f0_hz), .q(q), .buf_delay_s(buf_delay_s));

  initial begin
    if (!$value$plusargs("range=%d", rng) || !$value$plusargs("itune=%g", current) ||
        !$value$plusargs("out=%s", out))
      $fatal(1, "usage: +range=0|1 +itune=AMPS +out=FILE");
    range = rng[0];
    itune = current;
    en = 1'b0;
    vin = 0.0;
    #(STEP_NS / 2.0);
    vin = vref;
    en = 1'b1;

    // wait out the start-up, then a one-step pulse on VIN
    wait (vout > vref + 0.05);
    wait (vout < vref + 0.05);
    #(10 * STEP_NS);
    vt_rest = vt;
    vout_rest = vout;
    fd = $fopen(out, "w");
    $fwrite(fd, "time vin vt vout\n");
    for (n = 0; n < $rtoi(RECORD_NS / STEP_NS); n++) begin
      vin = (n == 0) ? vref + PULSE_V : vref;
      #(STEP_NS);
      $fwrite(fd, "%.6e %.9e %.9e %.9e\n", n * STEP_NS * 1e-9, vin - vref, vt - vt_rest, vout - vout_rest);
    end
    $fclose(fd);
    $display("impulse done: f0 %.6g Hz, Q %.4g (small signal, model)", f0_hz, q);
    $finish;
  end

endmodule
