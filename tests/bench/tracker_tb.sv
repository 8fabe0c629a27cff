// Quantizer and tracker on an ideal divider and arbiter whose breakpoint sits at a given phase.
`timescale 1ns / 1fs
module tracker_tb;

  localparam real ReferencePeriod = 10.0;

  logic               clk = 1'b0;
  logic               rst_n;
  logic               early = 1'b0;
  logic [1:0]         crossing = 2'b00;     // decisions on their way through the capture and synchronizer
  logic [23:0]        frac;
  logic [4:0]         modulus;
  logic signed [3:0]  step_out;
  logic signed [31:0] accumulated;
  logic signed [9:0]  estimate;
  logic signed [5:0]  code;
  int                 cycles, dump;
  real                breakpoint;           // 1/256 period
  real                period, alpha, start_offset, settled_sum;
  longint             counted = 0;
  int                 settled_count = 0;
  int                 disagreements = 0;
  int                 estimate_low = 1 << 20;
  int                 estimate_high = -(1 << 20);

  quantizer quantizer (
    .clk(clk), .rst_n(rst_n), .enable(1'b1), .nint(5'd24), .frac(frac), .breakpoint(code),
    .seed(63'h1D3A5C7E91B246F8), .modulus(modulus), .step_out(step_out), .accumulated(accumulated)
  );

  tracker dut (
    .clk(clk), .rst_n(rst_n), .run(1'b1), .early(early), .accumulated(accumulated),
    .estimate(estimate), .code(code)
  );

  // DIVIDER AND ARBITER
  // A word registered at one edge sets the length of the cycle after the next, as the P latch does.
  // The first edge is placed so that the divider edge trails the reference by (t - b) periods.
  // Each decision reaches the tracker two edges after its pair, as through the top's crossing.
  initial begin
    int  length;
    real first_edge, edge_time, reference_time;
    if (!$value$plusargs("frac=%h", frac)) $fatal(1, "missing +frac");
    if (!$value$plusargs("breakpoint=%f", breakpoint)) $fatal(1, "missing +breakpoint");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "missing +cycles");
    if (!$value$plusargs("dump=%d", dump)) $fatal(1, "missing +dump");
    alpha = frac / 16777216.0;
    period = ReferencePeriod / (24.0 + alpha);
    start_offset = (0.5 + alpha - breakpoint / 256.0) * period;
    #1 rst_n = 1'b0;
    #19 rst_n = 1'b1;
    first_edge = 50.0;
    length = modulus;
    #(first_edge - $realtime);
    for (int edge_index = 0; edge_index < cycles; edge_index++) begin
      edge_time = first_edge + counted * period;
      reference_time = first_edge - start_offset + edge_index * ReferencePeriod;
      #(edge_time - $realtime);
      if (edge_index >= cycles / 2 && dut.above != early) disagreements++;
      clk = 1'b1;
      #0.001;
      early = crossing[1];
      crossing = {crossing[0], edge_time > reference_time};
      if (dump != 0) $display("%0d %0d %0d %0d", step_out, accumulated, early, estimate);
      counted += length;
      length = modulus;
      if (edge_index >= cycles / 2) begin
        settled_sum += estimate;
        settled_count++;
        if (estimate < estimate_low) estimate_low = estimate;
        if (estimate > estimate_high) estimate_high = estimate;
      end
      #(length * period / 2.0) clk = 1'b0;
    end
    if (dump == 0) begin
      $display("estimate %0d", estimate);
      $display("settled_mean %0.3f", settled_sum / settled_count);
      $display("settled_low %0d", estimate_low);
      $display("settled_high %0d", estimate_high);
      $display("code %0d", code);
      $display("disagreement_rate %0.4f", real'(disagreements) / settled_count);
    end
    $finish;
  end

endmodule
