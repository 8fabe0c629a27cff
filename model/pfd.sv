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

  real reset_delay, arbiter_offset;
  real ref_time, div_time;
  logic ref_set, ref_cleared, div_set, div_cleared;

  initial begin
    reset_delay = param_scalar("pfd_reset_delay_s");
    arbiter_offset = param_scalar("pfd_arbiter_offset_s");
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
  assign next_event = (up && dn) ? ((ref_time > div_time ? ref_time : div_time) + reset_delay) : NoEvent;

  // ARBITER
  // The decision latch is written once the later edge has arrived and holds until the next pair
  // is decided, so the logic never sees it change at a divider edge.
  always @(posedge tick or negedge tick)
    if (up && dn && next_event <= now) begin
      ref_cleared <= !ref_cleared;
      div_cleared <= !div_cleared;
      early <= (ref_time - div_time) < arbiter_offset;
    end

endmodule
