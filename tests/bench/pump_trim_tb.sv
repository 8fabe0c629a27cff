// Closes the trim around a breakpoint that moves with the up-current code.
`timescale 1ns / 1ps
module pump_trim_tb;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              run = 1'b0;
  logic signed [9:0] estimate;
  logic [4:0]        trim_up;
  logic              done;
  int                null_code, per_code, dither, cycles;
  int                cycle = 0;
  int                steps = 0;
  int                first_step = -1;
  int                last_step = -1;
  int                closest_steps = 1 << 30;
  int                done_at = -1;
  int                run_cycle = -1;

  pump_trim dut (
    .clk(clk), .rst_n(rst_n), .run(run), .estimate(estimate), .forced(1'b0), .forced_value(5'd0),
    .trim_up(trim_up), .done(done)
  );

  always #5 clk = ~clk;

  // BREAKPOINT OF THE LOOP
  // per_code steps of 1/256 period a code, zero at null_code, with a square dither of the
  // given size on top that changes sign every 500 cycles, halfway between two estimates.
  always_comb
    estimate = 10'(per_code * (int'(trim_up) - null_code) + ((((cycle + 250) / 500) % 2) ? dither : -dither));

  logic [4:0] previous;
  always @(posedge clk) begin
    cycle <= cycle + 1;
    previous <= trim_up;
    if (run && run_cycle < 0) run_cycle = cycle;
    if (run && trim_up != previous) begin
      steps++;
      if (first_step < 0) first_step = cycle;
      if (last_step >= 0 && cycle - last_step < closest_steps) closest_steps = cycle - last_step;
      last_step = cycle;
    end
    if (run && done && done_at < 0) done_at = cycle;
  end

  initial begin
    if (!$value$plusargs("null=%d", null_code)) $fatal(1, "missing +null");
    if (!$value$plusargs("per_code=%d", per_code)) $fatal(1, "missing +per_code");
    if (!$value$plusargs("dither=%d", dither)) $fatal(1, "missing +dither");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "missing +cycles");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (10) @(negedge clk);
    run = 1'b1;
    previous = trim_up;
    repeat (cycles) @(negedge clk);
    $display("trim_up %0d", trim_up);
    $display("steps %0d", steps);
    $display("first_step %0d", first_step < 0 ? -1 : first_step - run_cycle);
    $display("closest_steps %0d", closest_steps);
    $display("done_at %0d", done_at < 0 ? -1 : done_at - run_cycle);
    $display("done %0d", done);
    $finish;
  end

endmodule
