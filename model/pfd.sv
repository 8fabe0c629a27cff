// Tristate phase-frequency detector with reset delay and an arbiter of the two edges.
module pfd import guarsyn_model_pkg::*; (
  input  logic tick,
  input  real  now,
  input  logic ref_clk,
  input  logic div_clk,
  output logic up,
  output logic dn,
  output logic early,
  output real  next_event
);

  real reset_delay, arbiter_offset, arbiter_delay;
  real ref_time, div_time, reset_at, decide_at;
  logic ref_set, ref_cleared, div_set, div_cleared;
  logic decision, pending;

  initial begin
    reset_delay = param_scalar("pfd_reset_delay_s");
    arbiter_offset = param_scalar("pfd_arbiter_offset_s");
    arbiter_delay = param_scalar("pfd_arbiter_delay_s");
    decision = 1'b0;
    pending = 1'b0;
    decide_at = NoEvent;
    ref_set = 1'b0;
    ref_cleared = 1'b0;
    div_set = 1'b0;
    div_cleared = 1'b0;
    early = 1'b0;
    ref_time = 0.0;
    div_time = 0.0;
  end

  // FLOPS
  // Each flop is set by its clock and cleared by the reset event, each side in its own block, so
  // an edge that follows a reset at the next event is never taken for part of the reset.
  assign up = ref_set ^ ref_cleared;
  assign dn = div_set ^ div_cleared;

  always @(posedge ref_clk)
    if (!up) begin
      ref_set <= !ref_set;
      ref_time <= now;
    end

  always @(posedge div_clk)
    if (!dn) begin
      div_set <= !div_set;
      div_time <= now;
    end

  // RESET AFTER THE LATER EDGE
  assign reset_at = (up && dn) ? ((ref_time > div_time ? ref_time : div_time) + reset_delay) : NoEvent;
  assign next_event = reset_at;

  // ARBITER
  // The decision latch is written the fitted decision delay after the later edge and holds until
  // the next pair is decided. A divider edge that reaches the logic later than that sees the new
  // decision, as on the transistors. The write is no event of its own, because the logic reads
  // early only at its clock edges, which are events, so it is made at the first event due.
  always @(posedge tick or negedge tick) begin
    if (pending && decide_at <= now) begin
      early <= decision;
      pending <= 1'b0;
    end
    if (up && dn && reset_at <= now) begin
      ref_cleared <= !ref_cleared;
      div_cleared <= !div_cleared;
      if (arbiter_delay <= reset_delay)
        early <= (ref_time - div_time) < arbiter_offset;
      else begin
        decision <= (ref_time - div_time) < arbiter_offset;
        decide_at <= reset_at - reset_delay + arbiter_delay;
        pending <= 1'b1;
      end
    end
  end

endmodule
