// Runs the gain calibration against given counts at the three vset taps.
`timescale 1ns / 1ps
module gain_cal_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [4:0]  nint;
  logic [23:0] frac;
  logic [11:0] count = '0;
  logic [1:0]  preset;
  logic        fcount_en, fcount_clear, busy, done, upper_half;
  logic [3:0]  gain;
  int          rate [1:3];                  // counts a 1024-cycle window, by tap
  int          low, mid, high;
  longint      accumulated = 0;
  int          cycles = 0;
  int          preset_moves = 0;

  gain_cal dut (
    .clk(clk), .rst_n(rst_n), .start(start), .nint(nint), .frac(frac), .count(count),
    .preset(preset), .fcount_en(fcount_en), .fcount_clear(fcount_clear), .gain(gain),
    .upper_half(upper_half), .busy(busy), .done(done)
  );

  always #5 clk = ~clk;

  // FREQUENCY COUNTER
  // A 12-bit counter, so windows of over 4095 counts wrap.
  logic [1:0] window_preset;
  always @(posedge clk) begin
    if (fcount_clear) begin
      accumulated = 0;
      count <= '0;
    end else if (fcount_en) begin
      if (accumulated == 0) window_preset = preset;
      if (preset != window_preset || preset == 2'd0) preset_moves++;
      accumulated += rate[preset];
      count <= 12'(accumulated / 1024);
    end
  end

  initial begin
    if (!$value$plusargs("low=%d", low)) $fatal(1, "missing +low");
    if (!$value$plusargs("mid=%d", mid)) $fatal(1, "missing +mid");
    if (!$value$plusargs("high=%d", high)) $fatal(1, "missing +high");
    rate[1] = low;
    rate[2] = mid;
    rate[3] = high;
    if (!$value$plusargs("nint=%d", nint)) $fatal(1, "missing +nint");
    if (!$value$plusargs("frac=%h", frac)) $fatal(1, "missing +frac");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (!done && cycles < 10000) begin
      @(negedge clk);
      cycles++;
    end
    if (!done) $display("gain_cal_timeout 1");
    $display("gain %0d", gain);
    $display("upper_half %0d", upper_half);
    $display("preset_end %0d", preset);
    $display("preset_moves %0d", preset_moves);
    $display("cycles %0d", cycles);
    $finish;
  end

endmodule
