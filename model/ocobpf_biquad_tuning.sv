`timescale 1ns/1ps

// The model's small-signal f0 and Q at every code of the tuning DAC, in both ranges
module ocobpf_biquad_tuning #(parameter PARAMS = "");

  localparam real STEP_NS = 1.0;

  string out;
  integer fd, code, rng;

  logic en, range;
  real itune, vin, vt, vout, vref, f0_hz, q, buf_delay_s;

  ocobpf_biquad #(.PARAMS(PARAMS), .STEP_NS(STEP_NS)) dut (
    .en(en), .range(range), .itune(itune), .vin(vin), .vt(vt), .vout(vout), .vref(vref),
    .f0_hz(f0_hz), .q(q), .buf_delay_s(buf_delay_s));

  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "usage: +out=FILE");
    en = 1'b0;
    vin = 0.0;
    fd = $fopen(out, "w");
    $fwrite(fd, "range code itune f0 q\n");
    for (rng = 0; rng < 2; rng++)
      for (code = 0; code < 64; code++) begin
        range = rng[0];
        // the DAC: exponential over 5 to 50 uA
        itune = 5e-6 * 10.0 ** (code / 63.0);
        #(2 * STEP_NS);
        $fwrite(fd, "%0d %0d %.6e %.6e %.6e\n", rng, code, itune, f0_hz, q);
      end
    $fclose(fd);
    $display("tuning done");
    $finish;
  end

endmodule
