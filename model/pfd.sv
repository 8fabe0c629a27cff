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
  logic clear, decision;

  initial begin
    reset_delay = param_scalar("pfd_reset_delay_s");
    arbiter_offset = param_scalar("pfd_arbiter_offset_s");
    up = 1'b0;
    dn = 1'b0;
    clear = 1'b0;
    decision = 1'b0;
  end

  // FLOPS
  always @(posedge ref_clk or posedge clear) begin
    if (clear)
      up <= 1'b0;
    else if (!up) begin
      up <= 1'b1;
      ref_time <= now;
    end
  end

  always @(posedge div_clk or posedge clear) begin
    if (clear)
      dn <= 1'b0;
    else if (!dn) begin
      dn <= 1'b1;
      div_time <= now;
    end
  end

  // RESET AFTER THE LATER EDGE
  assign next_event = (up && dn) ? ((ref_time > div_time ? ref_time : div_time) + reset_delay) : NoEvent;

  always @(posedge tick or negedge tick) begin
    clear <= up && dn && next_event <= now;
    if (up && dn && next_event <= now)
      decision <= (ref_time - div_time) < arbiter_offset;
  end

  // ARBITER
  // The decision of a pair holds from its divider edge to the next one. Until the reference
  // edge of the pair arrives, a divider edge reads as late.
  always_comb begin
    if (!dn)
      early = decision;
    else if (up)
      early = (ref_time - div_time) < arbiter_offset;
    else
      early = 1'b0;
  end

endmodule
