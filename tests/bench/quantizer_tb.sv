// Prints the quantizer's output step for each division cycle.
`timescale 1ns / 1ps
module quantizer_tb;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic [23:0]       frac;
  logic signed [5:0] breakpoint;
  logic [62:0]       seed;
  logic [4:0]        modulus;
  logic signed [3:0] step_out;
  int                cycles;

  quantizer dut (
    .clk(clk), .rst_n(rst_n), .enable(1'b1), .nint(5'd24), .frac(frac),
    .breakpoint(breakpoint), .seed(seed), .modulus(modulus), .step_out(step_out)
  );

  always #5 clk = ~clk;

  initial begin
    int value;
    if (!$value$plusargs("frac=%h", frac)) $fatal(1, "missing +frac");
    if (!$value$plusargs("breakpoint=%d", value)) $fatal(1, "missing +breakpoint");
    breakpoint = 6'(value);
    if (!$value$plusargs("seed=%h", seed)) $fatal(1, "missing +seed");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "missing +cycles");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (cycles) begin
      @(posedge clk);
      #1 $display("%0d %0d", step_out, modulus);
    end
    $finish;
  end

endmodule
