// Third-order shaped fractional quantizer that sets the divider modulus one cycle ahead.
module quantizer #(
  parameter logic [4:0]     ResetModulus = 5'd24  // a constant, so no flop needs an asynchronous load
) (
  input  logic              clk,            // div_clk
  input  logic              rst_n,
  input  logic              enable,
  input  logic [4:0]        nint,
  input  logic [23:0]       frac,
  input  logic signed [5:0] breakpoint,     // 1/32 period, -4..24
  input  logic [62:0]       seed,
  output logic [4:0]        modulus,        // for the next division cycle
  output logic signed [3:0] step_out,       // y, -4..5
  output logic signed [31:0] accumulated    // t of the same word, 2^-24 period
);

  localparam int FracBits = 24;
  localparam logic signed [31:0] One  = 32'sd1 <<< FracBits;
  localparam logic signed [31:0] Half = 32'sd1 <<< (FracBits - 1);
  localparam logic signed [31:0] Clip = One + Half - (One >>> 5);

  `include "quantizer_tables.svh"

  // STATE
  logic [23:0]        theta;
  logic signed [2:0]  level;
  logic signed [31:0] err1, err2, acc1;
  logic [62:0]        lfsr;

  // PHASE ACCUMULATOR
  logic [24:0] total;
  logic        carry;
  logic [23:0] theta_next;
  assign total      = {1'b0, theta} + {1'b0, frac};
  assign carry      = total[24];
  assign theta_next = total[23:0];

  // RANDOM BITS
  logic [31:0] fresh;
  assign fresh = lfsr[62:31] ^ lfsr[61:30];

  // LOOP TARGET
  logic signed [31:0] target, clipped;
  always_comb begin
    target  = (acc1 >>> 2) - (err1 <<< 1) + err2;
    clipped = (target > Clip) ? Clip : ((target < -Clip) ? -Clip : target);
  end

  // RANDOM ROUNDING
  logic signed [31:0] rounded_sum;
  logic signed [7:0]  floor_level;
  logic signed [2:0]  base_level;
  always_comb begin
    rounded_sum = clipped + $signed({8'd0, theta_next}) - Half + $signed({8'd0, fresh[15:0], 8'd0});
    floor_level = 8'(rounded_sum >>> FracBits);
    if (floor_level > 8'sd2)
      base_level = 3'sd2;
    else if (floor_level < -8'sd2)
      base_level = -3'sd2;
    else
      base_level = floor_level[2:0];
  end

  // SPREAD PROBABILITY
  logic [4:0]         node;
  logic [7:0]         offset;
  logic signed [11:0] spread_low, spread_high, spread_delta;
  logic signed [19:0] spread_scaled;
  logic [9:0]         spread;
  always_comb begin
    node          = theta_next[23:19];
    offset        = theta_next[18:11];
    spread_low    = $signed({2'b00, spread_node(breakpoint, node)});
    spread_high   = $signed({2'b00, spread_node(breakpoint, node + 5'd1)});
    spread_delta  = spread_high - spread_low;
    spread_scaled = spread_delta * $signed({1'b0, offset});
    spread        = 10'(spread_low + 12'(spread_scaled >>> 8));
  end

  // SPREAD ACROSS THE BREAKPOINT
  logic signed [31:0] base_acc, distance, final_acc;
  logic signed [3:0]  moved;
  logic signed [2:0]  final_level;
  always_comb begin
    base_acc    = ($signed({{29{base_level[2]}}, base_level}) <<< FracBits) + Half - $signed({8'd0, theta_next});
    distance    = base_acc - ($signed({{26{breakpoint[5]}}, breakpoint}) <<< (FracBits - 5));
    moved       = fresh[26] ? base_level + 4'sd1 : base_level - 4'sd1;
    final_level = base_level;
    if (distance > -One && distance < One && fresh[25:16] < spread && moved >= -4'sd2 && moved <= 4'sd2)
      final_level = moved[2:0];
    final_acc   = ($signed({{29{final_level[2]}}, final_level}) <<< FracBits) + Half - $signed({8'd0, theta_next});
  end

  // OUTPUT STEP
  logic signed [3:0] step;
  assign step = final_level - level + $signed({3'b000, carry});
  assign accumulated = acc1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      theta    <= '0;
      level    <= '0;
      err1     <= '0;
      err2     <= '0;
      acc1     <= '0;
      lfsr     <= seed;
      step_out <= '0;
      modulus  <= ResetModulus;
    end else if (enable) begin
      theta    <= theta_next;
      level    <= final_level;
      err2     <= err1;
      err1     <= final_acc - target;
      acc1     <= final_acc;
      lfsr     <= {lfsr[30:0], fresh};
      step_out <= step;
      modulus  <= 5'(nint + 5'(step));
    end else begin
      modulus  <= nint;
      step_out <= '0;
    end
  end

endmodule
