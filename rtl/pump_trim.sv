// Up-current trim of the pump, stepped on agreeing breakpoint estimates.
module pump_trim #(
  parameter int                WaitCycles = 500,
  parameter logic signed [9:0] Target     = 10'sd0, // designed breakpoint, 1/256 period
  parameter logic [9:0]        Deadband   = 10'd4,  // half of 4.3 a code at 550 ps, plus 1 of dither, rounded up
  parameter logic [9:0]        HoldBand   = 10'd7   // a code settled at the deadband's edge reads up to 6
) (
  input  logic              clk,            // div_clk
  input  logic              rst_n,
  input  logic              run,
  input  logic signed [9:0] estimate,       // tracker, 1/256 period
  input  logic              forced,
  input  logic [4:0]        forced_value,
  output logic [4:0]        trim_up,
  output logic              done            // settled, and no pair outside the hold band since
);

  // DESIGNED BREAKPOINT
  // In lock the mean pump charge is zero, which puts the breakpoint at
  // b = (beta - 1)(E[(t - b)+] + t_rst / T) with beta = Iup / Idn. Both terms in the bracket are
  // positive, so b has the sign of beta - 1. The quantizer holds E[t] at zero, and the mean phase
  // error at the PFD is -b, so b = 0 nulls the static phase error. A breakpoint above the target
  // means too much up current and takes a code down, and one below takes a code up.

  // DEADBAND
  // One code moves the breakpoint by dbeta (t_rst / T + E[(t - b)+]), up to 4.3 LSB at the longest
  // overlap, and the estimate dithers by about one. The deadband is wider than half a step plus that
  // dither, so the null always has a code inside it and the trim cannot step back and forth between
  // two. The code it settles on can still sit near the edge, where the dither reads outside now and
  // then, so once settled the trim steps again only on a pair of estimates beyond the hold band.
  //
  // The estimate climbs for a few thousand cycles after tracking starts from reset and after each
  // step, and the climb can pause inside the deadband. The trim settles only on two equal estimates
  // inside it, and only once the estimate has turned back since the last step, never moved, or read
  // the same three times running, which a climb seldom does before it reaches the breakpoint.
  //
  // The sequencer leaves the probe word for the commanded word when the trim settles, and the
  // estimate can jump at that switch (by 5 at tt in the model) and take a window or two to come
  // back. The trim drops the three estimates after it settles.

  typedef enum logic [1:0] {Below, Inside, Above} vote_t;

  logic [9:0]        timer;
  logic              have_vote;
  vote_t             last_vote;
  logic signed [9:0] last_estimate;
  logic              rose, fell;            // estimate moved up, down since the last step
  logic              steady;                // the last two estimates were equal
  logic [1:0]        quiet;                 // readings still to drop after settling

  logic signed [10:0] offset, band;
  assign offset = 11'(estimate) - 11'(Target);
  assign band = done ? $signed({1'b0, HoldBand}) : $signed({1'b0, Deadband});

  vote_t vote;
  always_comb begin
    if (offset > band)
      vote = Above;
    else if (offset < -band)
      vote = Below;
    else
      vote = Inside;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim_up       <= 5'd16;
      timer         <= '0;
      have_vote     <= 1'b0;
      last_vote     <= Inside;
      last_estimate <= '0;
      rose          <= 1'b0;
      fell          <= 1'b0;
      quiet         <= '0;
      done          <= 1'b0;
    end else if (forced) begin
      trim_up   <= forced_value;
      timer     <= '0;
      have_vote <= 1'b0;
      rose      <= 1'b0;
      fell      <= 1'b0;
      quiet     <= '0;
      done      <= 1'b0;
    end else if (!run) begin
      timer     <= '0;
      have_vote <= 1'b0;
      rose      <= 1'b0;
      fell      <= 1'b0;
      quiet     <= '0;
      done      <= 1'b0;
    end else if (timer != 10'(WaitCycles - 1)) begin
      timer <= timer + 10'd1;
    end else if (quiet != 2'd0) begin
      timer <= '0;
      quiet <= quiet - 2'd1;
    end else begin
      timer         <= '0;
      last_vote     <= vote;
      last_estimate <= estimate;
      have_vote     <= 1'b1;
      steady        <= have_vote && estimate == last_estimate;
      if (have_vote && estimate > last_estimate)
        rose <= 1'b1;
      if (have_vote && estimate < last_estimate)
        fell <= 1'b1;

      // Each step restarts the vote, so the first estimate after it comes a full wait later.
      if (have_vote && vote == last_vote) begin
        if (vote == Inside && estimate == last_estimate && (rose == fell || steady) && !done) begin
          done      <= 1'b1;
          quiet     <= 2'd3;
          have_vote <= 1'b0;
        end
        if (vote == Above && trim_up != 5'd0) begin
          trim_up   <= trim_up - 5'd1;
          have_vote <= 1'b0;
          rose      <= 1'b0;
          fell      <= 1'b0;
          done      <= 1'b0;
        end else if (vote == Below && trim_up != 5'd31) begin
          trim_up   <= trim_up + 5'd1;
          have_vote <= 1'b0;
          rose      <= 1'b0;
          fell      <= 1'b0;
          done      <= 1'b0;
        end
      end
    end
  end

endmodule
