// Twelve-bit frequency counter on the half output, gated by the window and cleared by the logic.
module fcount (
  input  logic        plan,
  input  longint      half_pulses,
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

  // Pulses since the previous event are counted with the window as it stood before this one.
  always @(posedge plan or negedge plan) begin
    if (clear)
      count <= '0;
    else if (counting)
      count <= count + 12'(half_pulses - seen);
    seen <= half_pulses;
    counting <= en;
  end

endmodule
