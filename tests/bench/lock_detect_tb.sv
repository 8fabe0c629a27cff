// Drives the lock detector with a divider clock that locks, then drifts out of range.
`timescale 1ps / 1ps
module lock_detect_tb;

  logic ref_clk = 1'b0;
  logic div_clk = 1'b0;
  logic rst_n = 1'b0;
  logic locked, lost;
  real  div_half = 5000.0;
  real  wander = 0.0;
  int   seed = 7;
  time  lock_time = 0;
  time  lost_time = 0;

  lock_detect dut (.ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .enable(1'b1), .locked(locked), .lost(lost));

  always #5000 ref_clk = ~ref_clk;

  // Divider edges wander by up to 1 ns about the reference, as in fractional lock.
  initial begin
    #3000;
    forever begin
      wander = ($urandom(seed) % 2001) - 1000.0;
      #(div_half + wander / 2.0) div_clk = 1'b1;
      #(div_half - wander / 2.0) div_clk = 1'b0;
    end
  end

  initial begin
    int drift_ppm;
    if (!$value$plusargs("drift_ppm=%d", drift_ppm)) $fatal(1, "missing +drift_ppm");
    #20000 rst_n = 1'b1;
    wait (locked);
    lock_time = $time;
    $display("locked_ns %0d", lock_time / 1000);
    #20000000;
    div_half = 5000.0 * (1.0 - drift_ppm * 1.0e-6);
    fork
      begin
        wait (lost);
        lost_time = $time;
        $display("lost_after_ns %0d", (lost_time - lock_time - 20000000) / 1000);
      end
      #100000000 $display("lost_after_ns none");
    join_any
    $display("locked_at_end %0d", locked);
    $finish;
  end

endmodule
