// Frequency-count window with a settling time before it and a read delay after it.
module count_window #(
  parameter int WindowBits   = 8,
  parameter int SettleCycles = 16,
  parameter int ClearCycles  = 2,
  parameter int ReadDelay    = 4
) (
  input  logic clk,                         // ref_clk
  input  logic rst_n,
  input  logic start,                       // restarts from the settling time, also while busy
  output logic fcount_en,
  output logic fcount_clear,
  output logic busy,
  output logic ready                        // one cycle, the count is valid
);

  localparam int WindowCycles = 1 << WindowBits;
  localparam int LongerStart  = (SettleCycles > ClearCycles) ? SettleCycles : ClearCycles;
  localparam int LongerEnd    = (WindowCycles > ReadDelay) ? WindowCycles : ReadDelay;
  localparam int TimerBits    = $clog2((LongerStart > LongerEnd) ? LongerStart : LongerEnd);

  typedef enum logic [2:0] {Idle, Settle, Clear, Window, Read} phase_t;

  phase_t               phase;
  logic [TimerBits-1:0] timer;

  assign busy  = phase != Idle;
  assign ready = phase == Read && timer == TimerBits'(ReadDelay - 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase        <= Idle;
      timer        <= '0;
      fcount_en    <= 1'b0;
      fcount_clear <= 1'b0;
    end else if (start) begin
      phase        <= Settle;
      timer        <= '0;
      fcount_en    <= 1'b0;
      fcount_clear <= 1'b0;
    end else begin
      case (phase)
        Idle: ;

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
          if (timer == TimerBits'(WindowCycles - 1)) begin
            timer     <= '0;
            fcount_en <= 1'b0;
            phase     <= Read;
          end
        end

        // The ripple counter settles before the read.
        Read: begin
          timer <= timer + 1'b1;
          if (ready) begin
            timer <= '0;
            phase <= Idle;
          end
        end

        default: phase <= Idle;
      endcase
    end
  end

endmodule
