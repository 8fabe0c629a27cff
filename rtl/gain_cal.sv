// Pump gain calibration from frequency counts at the three vset taps.
module gain_cal #(
  parameter int WindowBits   = 10,          // 1024 reference cycles, about 53 counts a half at 35 MHz/V
  parameter int SettleCycles = 128,
  parameter int ClearCycles  = 2,
  parameter int ReadDelay    = 4
) (
  input  logic        clk,                  // ref_clk
  input  logic        rst_n,
  input  logic        start,
  input  logic [4:0]  nint,
  input  logic [23:0] frac,
  input  logic [11:0] count,
  output logic [1:0]  preset,               // tap under measurement
  output logic        fcount_en,
  output logic        fcount_clear,
  output logic [3:0]  gain,
  output logic        upper_half,           // the loop will lock above vset_mid
  output logic        busy,
  output logic        done                  // one cycle
);

  localparam logic [1:0] PresetLow  = 2'd1;
  localparam logic [1:0] PresetMid  = 2'd2;
  localparam logic [1:0] PresetHigh = 2'd3;

  // REFERENCE SLOPE
  // A slope of S counts over half a band (0.1649 vdd) in 2^WindowBits reference cycles is a Kvco of
  // S x 200 MHz / 2^WindowBits / (0.1649 x 1.8 V). The nominal loop, code 6 at 35 MHz/V and N = 24,
  // then has (4 + code) x S / N = 350 x 0.29682 V x 2^WindowBits / 4800, kept here in Q8.
  // The taps and the pump reference both follow vdd, so the count slope needs no supply reading.
  localparam longint ReferenceQ8 = (64'd350 * 64'd296820 * (64'd1 << WindowBits) * 64'd256 + 64'd2400000000)
                                   / 64'd4800000000;

  typedef enum logic [1:0] {Idle, Measure, Slope, Select} phase_t;

  // TARGET AT VSET_MID
  logic [28:0]        ratio;
  logic [15:0]        target;
  logic signed [15:0] mid_error;
  assign ratio     = {nint, frac};
  assign target    = 16'(ratio >> (21 - WindowBits));

  // STATE
  phase_t      phase;
  logic [3:0]  code;
  logic [11:0] count_low, count_high, count_mid;
  logic [11:0] slope;
  logic [16:0] product;                     // (4 + code) x slope, 19 x 4095 at most
  logic [33:0] best;

  assign mid_error = $signed({count_mid, 4'd0} - target);
  assign busy      = phase != Idle;

  // SLOPE OF THE LOCKING HALF
  // A count above the target at vset_mid means the loop will pull vctrl down into the lower half.
  logic [11:0]        half_slope;
  logic signed [11:0] half_signed;
  always_comb begin
    half_signed = (mid_error > 0) ? $signed(count_mid - count_low) : $signed(count_high - count_mid);
    half_slope  = (half_signed < 12'sd1) ? 12'd1 : 12'(half_signed);
  end

  // DISTANCE FROM THE REFERENCE
  logic [33:0] reference, scaled, distance;
  always_comb begin
    reference = 34'(ReferenceQ8) * 34'({nint, frac[23:16]});
    scaled    = {1'b0, product, 16'd0};
    distance  = (scaled > reference) ? scaled - reference : reference - scaled;
  end

  // MEASUREMENT AT EACH TAP
  // The mid tap is measured last, so vctrl and the big capacitor end there for the release.
  logic ready, last_tap, unused_window_busy;
  assign last_tap = preset != PresetLow && preset != PresetHigh;

  count_window #(.WindowBits(WindowBits), .SettleCycles(SettleCycles), .ClearCycles(ClearCycles),
                 .ReadDelay(ReadDelay)) count_window (
    .clk(clk), .rst_n(rst_n), .start(start || (ready && !last_tap)),
    .fcount_en(fcount_en), .fcount_clear(fcount_clear), .busy(unused_window_busy), .ready(ready)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= Idle;
      code       <= '0;
      preset     <= PresetMid;
      count_low  <= '0;
      count_high <= '0;
      count_mid  <= '0;
      slope      <= '0;
      product    <= '0;
      best       <= '1;
      gain       <= 4'd6;
      upper_half <= 1'b0;
      done       <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        phase  <= Measure;
        preset <= PresetLow;
      end else begin
        case (phase)
          Idle: ;

          Measure: begin
            if (ready) begin
              case (preset)
                PresetLow: begin
                  count_low <= count;
                  preset    <= PresetHigh;
                end
                PresetHigh: begin
                  count_high <= count;
                  preset     <= PresetMid;
                end
                default: begin
                  count_mid <= count;
                  phase     <= Slope;
                end
              endcase
            end
          end

          Slope: begin
            slope      <= half_slope;
            product    <= 17'(half_slope) * 17'd4;
            upper_half <= !(mid_error > 0);
            best       <= '1;
            code       <= '0;
            phase      <= Select;
          end

          // NEAREST CODE, ONE A CYCLE
          Select: begin
            if (distance < best) begin
              best <= distance;
              gain <= code;
            end
            product <= product + 17'(slope);
            code    <= code + 4'd1;
            if (code == 4'd15) begin
              phase <= Idle;
              done  <= 1'b1;
            end
          end
        endcase
      end
    end
  end

endmodule
