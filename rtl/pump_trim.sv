// Up-current trim of the pump, stepped on agreeing breakpoint estimates.
module pump_trim #(
  parameter int              WaitCycles = 500,
  parameter logic signed [9:0] Target   = 10'sd0, // designed breakpoint, 1/256 period
  parameter logic [9:0]      Deadband   = 10'd1
) (
  input  logic              clk,            // div_clk
  input  logic              rst_n,
  input  logic              run,
  input  logic signed [9:0] estimate,       // tracker, 1/256 period
  input  logic              forced,
  input  logic [4:0]        forced_value,
  output logic [4:0]        trim_up,
  output logic              done            // last two estimates inside the deadband
);

  // DESIGNED BREAKPOINT
  // In lock the mean pump charge is zero, which puts the breakpoint at
  // b = (beta - 1)(E[(t - b)+] + t_rst / T) with beta = Iup / Idn. Both terms in the bracket are
  // positive, so b has the sign of beta - 1. The quantizer holds E[t] at zero, and the mean phase
  // error at the PFD is -b, so b = 0 nulls the static phase error. A breakpoint above the target
  // means too much up current and takes a code down, and one below takes a code up.

  typedef enum logic [1:0] {Below, Inside, Above} vote_t;

  logic [9:0] timer;
  logic       have_vote;
  vote_t      last_vote;

  vote_t vote;
  always_comb begin
    if (estimate > Target + $signed(Deadband))
      vote = Above;
    else if (estimate < Target - $signed(Deadband))
      vote = Below;
    else
      vote = Inside;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_up   <= 5'd16;
      timer     <= '0;
      have_vote <= 1'b0;
      last_vote <= Inside;
      done      <= 1'b0;
    end else if (forced) begin
      trim_up   <= forced_value;
      timer     <= '0;
      have_vote <= 1'b0;
      done      <= 1'b0;
    end else if (!run) begin
      timer     <= '0;
      have_vote <= 1'b0;
      done      <= 1'b0;
    end else if (timer != 10'(WaitCycles - 1)) begin
      timer <= timer + 10'd1;
    end else begin
      timer     <= '0;
      last_vote <= vote;
      have_vote <= 1'b1;

      // Each step restarts the vote, so the first estimate after it comes a full wait later.
      if (have_vote && vote == last_vote) begin
        done <= vote == Inside;
        if (vote == Above && trim_up != 5'd0) begin
          trim_up   <= trim_up - 5'd1;
          have_vote <= 1'b0;
        end else if (vote == Below && trim_up != 5'd31) begin
          trim_up   <= trim_up + 5'd1;
          have_vote <= 1'b0;
        end
      end else begin
        done <= 1'b0;
      end
    end
  end

endmodule
