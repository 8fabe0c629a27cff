// Closes the trim around a breakpoint that moves with the up-current code.
`timescale 1ns / 1ps
module pump_trim_tb;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              run = 1'b0;
  logic signed [9:0] estimate;
  logic [4:0]        trim_up;
  logic              done;
  int                null_code, per_code, offset, dither, dither_cycles, slew, shift_at, shift_until, shift, cycles;
  int                cycle = 0;
  int                steps = 0;
  int                first_step = -1;
  int                last_step = -1;
  int                closest_steps = 1 << 30;
  int                done_at = -1;
  int                steps_after_done = 0;
  int                run_cycle = -1;
  int                tracked = 0;
  int                slewed_at = 0;

  pump_trim dut (
    .clk(clk), .rst_n(rst_n), .run(run), .estimate(estimate), .forced(1'b0), .forced_value(5'd0),
    .trim_up(trim_up), .done(done)
  );

  always #5 clk = ~clk;

  // BREAKPOINT OF THE LOOP
  // per_code tenths of 1/256 period a code, zero at null_code, moved by offset tenths and, from
  // shift_at until shift_until if given, by shift tenths more. The estimate follows the nearest
  // whole value at once, or from zero at the start by one step every slew cycles, as the tracker
  // leaves reset. A square dither of the given size on top changes sign every dither_cycles,
  // halfway between two estimates when that is 500.
  function automatic int nearest(int tenths);
    return (tenths + 5 >= 0) ? (tenths + 5) / 10 : -((4 - tenths) / 10);
  endfunction

  int breakpoint, drift;
  always_comb begin
    drift = (shift_at >= 0 && cycle >= shift_at && (shift_until < 0 || cycle < shift_until)) ? shift : 0;
    breakpoint = nearest(per_code * (int'(trim_up) - null_code) + offset + drift);
  end

  always @(posedge clk) begin
    if (slew == 0)
      tracked <= breakpoint;
    else if (!run)
      tracked <= 0;
    else if (tracked != breakpoint && cycle - slewed_at >= slew) begin
      tracked <= tracked + ((breakpoint > tracked) ? 1 : -1);
      slewed_at <= cycle;
    end
  end

  always_comb
    estimate = 10'(tracked + ((((cycle + dither_cycles / 2) / dither_cycles) % 2) ? dither : -dither));

  logic [4:0] previous;
  always @(posedge clk) begin
    cycle <= cycle + 1;
    previous <= trim_up;
    if (run && run_cycle < 0) run_cycle = cycle;
    if (run && trim_up != previous) begin
      steps++;
      if (done_at >= 0) steps_after_done++;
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
    if (!$value$plusargs("offset=%d", offset)) offset = 0;
    if (!$value$plusargs("dither_cycles=%d", dither_cycles)) dither_cycles = 500;
    if (!$value$plusargs("slew=%d", slew)) slew = 0;
    if (!$value$plusargs("shift_at=%d", shift_at)) shift_at = -1;
    if (!$value$plusargs("shift_until=%d", shift_until)) shift_until = -1;
    if (!$value$plusargs("shift=%d", shift)) shift = 0;
    if (dither_cycles <= 0 || slew < 0) $fatal(1, "dither_cycles must be positive and slew not negative");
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
    $display("steps_after_done %0d", steps_after_done);
    $display("done %0d", done);
    $finish;
  end

endmodule
