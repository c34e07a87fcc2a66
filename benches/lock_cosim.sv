`timescale 1ns/1ps

// The tuning controller as the lock bench runs it inside ngspice through d_cosim. CLK stays here, so the
// analog netlist sees only the edges of the controller's ports. d_cosim maps one input and one output
// vector, most significant bit first: in = {sign, en, range, start, rst_n}, out = {ref, tune_mode,
// precharge, code[5:0], done, fail, settled}. settled follows done or fail by SETTLED_CYCLES, so that the
// bench can stop once the code has reached the analog side.
module ocobpf_lock_cosim #(
  parameter real CLOCK_NS       = 25.0,
  parameter int  SETTLED_CYCLES = 40
) (
  input  logic [4:0]  in,
  output logic [11:0] out
);
  logic clk = 1'b0;
  logic [SETTLED_CYCLES-1:0] finished = '0;

  always #(CLOCK_NS / 2.0) clk = ~clk;
  always @(posedge clk) finished <= {finished[SETTLED_CYCLES-2:0], out[2] | out[1]};
  assign out[0] = finished[SETTLED_CYCLES-1];

  ocobpf_tune controller (
    .clk, .rst_n(in[0]), .en(in[3]), .start(in[1]), .range(in[2]), .sign(in[4]),
    .\ref (out[11]), .tune_mode(out[10]), .precharge(out[9]), .code(out[8:3]), .done(out[2]),
    .fail(out[1])
  );
endmodule
