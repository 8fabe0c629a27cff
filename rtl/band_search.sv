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

  localparam int TimerBits = WindowBits + 1;

  typedef enum logic [2:0] {Idle, Settle, Clear, Window, Read} phase_t;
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
  phase_t             phase;
  stage_t             stage;
  logic [TimerBits-1:0] timer;
  logic [2:0]         bit_index;
  logic [4:0]         result;
  logic signed [15:0] found_error;

  logic [4:0] trial;
  assign trial = result | (5'd1 << bit_index);

  function automatic logic [15:0] magnitude(input logic signed [15:0] value);
    magnitude = value < 0 ? 16'(-value) : 16'(value);
  endfunction

  assign busy = phase != Idle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= Idle;
      stage        <= Binary;
      timer        <= '0;
      bit_index    <= '0;
      result       <= '0;
      found_error  <= '0;
      band         <= 5'd16;
      fcount_en    <= 1'b0;
      fcount_clear <= 1'b0;
      done         <= 1'b0;
      fail         <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        phase     <= Settle;
        stage     <= Binary;
        timer     <= '0;
        bit_index <= 3'd4;
        result    <= '0;
        band      <= 5'd16;
        fail      <= 1'b0;
        fcount_en <= 1'b0;
        fcount_clear <= 1'b0;
      end else begin
        case (phase)
          Idle: ;

          // MEASUREMENT
          Settle: begin
            timer <= timer + 1'b1;
            if (timer == TimerBits'(SettleCycles - 1)) begin
              timer        <= '0;
              fcount_clear <= 1'b1;
              phase        <= Clear;
            end
          end

          Clear: begin
            timer <= timer + 1'b1;
            if (timer == TimerBits'(ClearCycles - 1)) begin
              timer        <= '0;
              fcount_clear <= 1'b0;
              fcount_en    <= 1'b1;
              phase        <= Window;
            end
          end

          Window: begin
            timer <= timer + 1'b1;
            if (timer == TimerBits'((1 << WindowBits) - 1)) begin
              timer     <= '0;
              fcount_en <= 1'b0;
              phase     <= Read;
            end
          end

          // DECISION
          Read: begin
            timer <= timer + 1'b1;
            if (timer == TimerBits'(ReadDelay - 1)) begin
              timer <= '0;
              phase <= Settle;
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
                  if (band == 5'd31 && error > 0) begin
                    phase <= Idle;
                    fail  <= 1'b1;
                    done  <= 1'b1;
                  end else if (band == 5'd0 && error < 0) begin
                    phase <= Idle;
                    fail  <= 1'b1;
                    done  <= 1'b1;
                  end else if (band == 5'd31) begin
                    phase <= Idle;
                    done  <= 1'b1;
                  end else begin
                    stage <= Next;
                    band  <= band + 5'd1;
                  end
                end

                default: begin
                  phase <= Idle;
                  done  <= 1'b1;
                  if (magnitude(found_error) <= magnitude(error))
                    band <= band - 5'd1;
                end
              endcase
            end
          end

          default: phase <= Idle;
        endcase
      end
    end
  end

endmodule
