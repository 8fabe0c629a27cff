// Runs the band search against a table of counts, one for each band.
`timescale 1ns / 1ps
module band_search_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [4:0]  nint;
  logic [23:0] frac;
  logic [11:0] count = '0;
  logic [4:0]  band;
  logic        fcount_en, fcount_clear, busy, done, fail;
  logic [11:0] table_counts [0:31];
  int          accumulated = 0;
  int          cycles = 0;
  int          windows = 0;
  int          band_moves = 0;
  string       path;

  band_search dut (
    .clk(clk), .rst_n(rst_n), .start(start), .nint(nint), .frac(frac), .count(count),
    .band(band), .fcount_en(fcount_en), .fcount_clear(fcount_clear), .busy(busy), .done(done), .fail(fail)
  );

  always #5 clk = ~clk;

  // FREQUENCY COUNTER
  // The table holds counts for a full 256-cycle window. The count ripples, so it reads as
  // unknown for two cycles after every enabled edge.
  logic [4:0] window_band;
  always @(posedge clk) begin
    if (fcount_clear) begin
      accumulated = 0;
      count <= '0;
    end else if (fcount_en) begin
      if (accumulated == 0) window_band = band;
      if (band != window_band) band_moves++;
      accumulated += table_counts[band];
      count <= 12'bx;
      count <= #15 12'(accumulated / 256);
    end
  end

  always @(negedge fcount_en) if (rst_n) windows++;

  initial begin
    if (!$value$plusargs("table=%s", path)) $fatal(1, "missing +table");
    if (!$value$plusargs("nint=%d", nint)) $fatal(1, "missing +nint");
    if (!$value$plusargs("frac=%h", frac)) $fatal(1, "missing +frac");
    $readmemh(path, table_counts);
    foreach (table_counts[index])
      if ($isunknown(table_counts[index])) $fatal(1, "table row %0d is missing", index);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (!done && cycles < 5000) begin
      @(negedge clk);
      cycles++;
    end
    if (!done) $display("band_search_timeout 1");
    $display("band %0d", band);
    $display("fail %0d", fail);
    $display("windows %0d", windows);
    $display("band_moves %0d", band_moves);
    $display("cycles %0d", cycles);
    $finish;
  end

endmodule
