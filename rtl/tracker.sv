// Sign-sign estimate of the pump breakpoint from the arbiter against the quantizer's own error.
module tracker #(
  parameter int WindowBits = 10             // coverage window, 1024 division cycles
) (
  input  logic                clk,          // div_clk
  input  logic                rst_n,
  input  logic                run,          // low holds the estimate
  input  logic                early,        // arbiter, reference edge first, two edges after its pair
  input  logic signed [31:0]  accumulated,  // quantizer t, registered with its word
  output logic signed [9:0]   estimate,     // 1/256 period
  output logic signed [5:0]   code,         // table in 1/32 period, -4..24
  output logic                covered       // the last window saw every 1/256 of the phase
);

  // Rounding to the nearest table code must stay inside -4..24.
  localparam logic signed [9:0] EstimateLow  = -10'sd36;
  localparam logic signed [9:0] EstimateHigh = 10'sd195;

  // ERROR PIPELINE
  // The word registered with t at edge k is counted from edge k+1 and ends at edge k+2, whose
  // arbiter decision crosses from the reference domain and is sampled at edge k+5. Four stages
  // bring t level with that decision.
  logic signed [31:0] delayed [3];
  logic signed [31:0] aligned;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delayed[0] <= '0;
      delayed[1] <= '0;
      delayed[2] <= '0;
      aligned    <= '0;
    end else begin
      delayed[0] <= accumulated;
      delayed[1] <= delayed[0];
      delayed[2] <= delayed[1];
      aligned    <= delayed[2];
    end
  end

  // PHASE COVERAGE
  // The estimate can only resolve b as finely as the phases that t visits. A word whose phase
  // misses part of the 256 fine bins in a window (an integer, 0.6, a tiny fraction) leaves the
  // estimate blind, so the tracker holds and the trim holds with it.
  logic [255:0]          visited;
  logic [WindowBits-1:0] window_cycle;
  logic [7:0]            fine_bin;
  assign fine_bin = 8'((32'sd1 <<< 23) - accumulated >>> 16);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      visited      <= '0;
      window_cycle <= '0;
      covered      <= 1'b0;
    end else begin
      window_cycle <= window_cycle + 1'b1;
      if (&window_cycle) begin
        covered <= &visited;
        visited <= '0;
      end else begin
        visited[fine_bin] <= 1'b1;
      end
    end
  end

  // SIGN-SIGN STEP
  // early says t > b. The estimate moves only when it disagrees, so it stays put while the
  // phase never falls between the estimate and the true breakpoint.
  logic above;
  assign above = aligned > ($signed({{22{estimate[9]}}, estimate}) <<< 16);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      estimate <= '0;
    else if (run && covered && early != above) begin
      if (early && estimate > EstimateLow)
        estimate <= estimate - 10'sd1;
      else if (!early && estimate < EstimateHigh)
        estimate <= estimate + 10'sd1;
    end
  end

  // TABLE CODE
  assign code = 6'((estimate + 10'sd4) >>> 3);

endmodule
