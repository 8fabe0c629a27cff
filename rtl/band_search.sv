// Binary band search by frequency count at vset_mid, ending in a choice between the two nearest bands.
module band_search #(
  parameter int WindowBits   = 8,           // 256 reference cycles, 0.03 % a count
  parameter int SettleCycles = 16,
  parameter int ClearCycles  = 2,
  parameter int ReadDelay    = 4
) (
  input  logic        clk,                  // ref_clk
  input  logic        rst_n,
  input  logic        start,
  input  logic [4:0]  nint,
  input  logic [23:0] frac,
  input  logic [11:0] count,
  output logic [4:0]  band,
  output logic        fcount_en,
  output logic        fcount_clear,
  output logic        busy,
  output logic        done,                 // one cycle
  output logic        fail                  // with done: an end band is still beyond the target
);

  typedef enum logic [1:0] {Binary, Found, Next} stage_t;

  // TARGET
  // Counts of the f/2 output over 2^WindowBits reference cycles are 2^(WindowBits-1) x ratio.
  // The target keeps four fraction bits, and every difference is taken modulo the counter.
  logic [28:0]        ratio;
  logic [15:0]        target;
  logic signed [15:0] error;
  assign ratio  = {nint, frac};
  assign target = 16'(ratio >> (21 - WindowBits));
  assign error  = $signed({count, 4'd0} - target);

  // STATE
  stage_t             stage;
  logic [2:0]         bit_index;
  logic [4:0]         result;
  logic signed [15:0] found_error;

  logic [4:0] trial;
  assign trial = result | (5'd1 << bit_index);

  function automatic logic [15:0] magnitude(input logic signed [15:0] value);
    magnitude = value < 0 ? 16'(-value) : 16'(value);
  endfunction

  // MEASUREMENT
  logic ready, beyond_end, last_window;

  count_window #(.WindowBits(WindowBits), .SettleCycles(SettleCycles), .ClearCycles(ClearCycles),
                 .ReadDelay(ReadDelay)) count_window (
    .clk(clk), .rst_n(rst_n), .start(start || (ready && !last_window)),
    .fcount_en(fcount_en), .fcount_clear(fcount_clear), .busy(busy), .ready(ready)
  );

  // LAST WINDOW
  assign beyond_end = (band == 5'd31 && error > 0) || (band == 5'd0 && error < 0);

  always_comb begin
    case (stage)
      Binary:  last_window = 1'b0;
      Found:   last_window = band == 5'd31 || beyond_end;
      default: last_window = 1'b1;
    endcase
  end

  // DECISION
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage       <= Binary;
      bit_index   <= '0;
      result      <= '0;
      found_error <= '0;
      band        <= 5'd16;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        stage     <= Binary;
        bit_index <= 3'd4;
        result    <= '0;
        band      <= 5'd16;
        fail      <= 1'b0;
      end else if (ready) begin
        case (stage)
          Binary: begin
            // Keep a bit while the trial band still runs at or above the target.
            if (error >= 0) begin
              result <= trial;
            end
            if (bit_index == 3'd0) begin
              stage <= Found;
              band  <= (error >= 0) ? trial : result;
            end else begin
              bit_index <= bit_index - 3'd1;
              band      <= ((error >= 0) ? trial : result) | (5'd1 << (bit_index - 3'd1));
            end
          end

          Found: begin
            found_error <= error;
            if (last_window) begin
              done <= 1'b1;
              if (beyond_end)
                fail <= 1'b1;
            end else begin
              stage <= Next;
              band  <= band + 5'd1;
            end
          end

          default: begin
            done <= 1'b1;
            if (magnitude(found_error) <= magnitude(error))
              band <= band - 5'd1;
          end
        endcase
      end
    end
  end

endmodule
