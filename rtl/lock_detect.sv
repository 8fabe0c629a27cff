// Lock and loss-of-lock detection from cycle slips between the reference and the divider.
module lock_detect #(
  parameter int WindowBits = 6,             // 64 reference cycles a window
  parameter int LockWindows = 16
) (
  input  logic ref_clk,
  input  logic div_clk,
  input  logic rst_n,
  input  logic enable,
  output logic locked,
  output logic lost                         // sticky until enable falls
);

  // DIVIDER EDGE COUNT
  logic [7:0] div_count, div_gray;
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_count + 8'd1;
      div_gray  <= (div_count + 8'd1) ^ ((div_count + 8'd1) >> 1);
    end
  end

  // SYNCHRONIZER
  // The count is sampled on the falling reference edge. In lock the divider edge sits
  // within a few VCO periods of the rising edge, so the sample never straddles it.
  logic [7:0] gray_meta, gray_sync;
  always_ff @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      gray_meta <= '0;
    else
      gray_meta <= div_gray;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      gray_sync <= '0;
    else
      gray_sync <= gray_meta;
  end

  logic [7:0] div_seen;
  always_comb
    for (int bit_index = 0; bit_index < 8; bit_index++)
      div_seen[bit_index] = ^(gray_sync >> bit_index);

  // REFERENCE COUNT AND SLIP
  logic [7:0]  ref_count;
  logic signed [7:0] slip, slip_start;
  logic [WindowBits-1:0] window_cycle;
  logic [4:0]  clean_windows;
  logic signed [7:0] drift;

  assign slip  = $signed(ref_count - div_seen);
  assign drift = slip - slip_start;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_count     <= '0;
      slip_start    <= '0;
      window_cycle  <= '0;
      clean_windows <= '0;
      locked        <= 1'b0;
      lost          <= 1'b0;
    end else if (!enable) begin
      ref_count     <= ref_count + 8'd1;
      slip_start    <= slip;
      window_cycle  <= '0;
      clean_windows <= '0;
      locked        <= 1'b0;
      lost          <= 1'b0;
    end else begin
      ref_count    <= ref_count + 8'd1;
      window_cycle <= window_cycle + 1'b1;

      // Before lock the slip is judged a window at a time. Once locked it is kept
      // from the moment of lock, so a slow drift of one cycle in hundreds still counts.
      if (locked) begin
        if (drift >= 8'sd2 || drift <= -8'sd2) begin
          locked        <= 1'b0;
          lost          <= 1'b1;
          clean_windows <= '0;
          slip_start    <= slip;
        end
      end else if (&window_cycle) begin
        if (drift == 8'sd0) begin
          if (clean_windows == 5'(LockWindows - 1)) begin
            locked <= 1'b1;
          end
          clean_windows <= clean_windows + 5'd1;
        end else begin
          clean_windows <= '0;
        end
        slip_start <= slip;
      end
    end
  end

endmodule
