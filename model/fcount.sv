// Twelve-bit frequency counter on the half output, gated by the window and cleared by the logic.
module fcount (
  input  logic        tick,
  input  longint      half_pulses,          // as planned at the event before
  input  logic        en,
  input  logic        clear,
  output logic [11:0] count
);

  longint seen;
  logic counting;

  initial begin
    count = '0;
    seen = 0;
    counting = 1'b0;
  end

  // PULSES OF THE INTERVAL BEFORE
  // The count runs one event behind the divider, which saves a settling step at every event. Pulses
  // between the two events before this one are counted with the window as it stood at the first.
  always @(posedge tick or negedge tick) begin
    if (clear)
      count <= '0;
    else if (counting)
      count <= count + 12'(half_pulses - seen);
    seen <= half_pulses;
    counting <= en;
  end

endmodule
