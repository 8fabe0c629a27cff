// Insertion delay of the logic's copy of div_clk.
module clock_tree import guarsyn_model_pkg::*; (
  input  logic tick,
  input  real  now,
  input  real  delay,                       // logic's edge after the divider's (s)
  input  logic source,                      // div_clk of the divider, high for one event
  output logic delayed,
  output real  next_event
);

  real due;
  logic armed, fired, pulse;

  initial begin
    due = NoEvent;
    armed = 1'b0;
    fired = 1'b0;
    pulse = 1'b0;
  end

  // With no delay the divider's own pulse goes through, so the logic acts at the divider's event.
  always @(posedge source)
    if (delay > 0.0) begin
      due <= now + delay;
      armed <= !armed;
    end

  always @(posedge tick or negedge tick) begin
    pulse <= 1'b0;
    if (armed != fired && due <= now) begin
      pulse <= 1'b1;
      fired <= armed;
    end
  end

  assign delayed = (delay > 0.0) ? pulse : source;
  assign next_event = (armed != fired) ? due : NoEvent;

endmodule
