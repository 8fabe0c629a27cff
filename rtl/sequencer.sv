// Start-up, calibration and lock sequence of the synthesizer.
module sequencer #(
  parameter int BiasWait     = 256,         // bias start-up, about 1.1 us, with margin
  parameter int ReleaseWait  = 256,         // extra time at vset_mid before release
  parameter int LockTimeout  = 4000,
  parameter int ProbeCycles  = 1024,        // least time at the nearby word, every bin twice
  parameter int TrackTimeout = 32768,
  parameter int StepTimeout  = 16384        // bound on a band search or a gain calibration
) (
  input  logic       clk,                   // ref_clk
  input  logic       rst_n,

  // REGISTERS
  input  logic       enable,
  input  logic       restart,
  input  logic       track_enable,
  input  logic       band_override,
  input  logic       gain_override,
  input  logic       trim_override,
  input  logic       lost_clear,

  // BLOCKS
  input  logic       even_confirmed,        // divider runs an even modulus
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       gain_done,
  input  logic [1:0] gain_preset,
  input  logic       lock_locked,
  input  logic       lock_lost,
  input  logic       trim_done,

  output logic [3:0] state,
  output logic       search_start,
  output logic       gain_start,
  output logic       bias_en,
  output logic       cp_en,
  output logic [1:0] preset,
  output logic       lock_enable,
  output logic       quantizer_run,         // low holds an even modulus
  output logic       probe,                 // run the nearby word instead of the commanded one
  output logic       track_run,
  output logic       trim_run,
  output logic       locked,
  output logic       lost,
  output logic       cal_done,
  output logic       cal_fail
);

  localparam logic [1:0] PresetMid = 2'd2;

  typedef enum logic [3:0] {
    Idle     = 4'd0,
    BiasUp   = 4'd1,
    Search   = 4'd2,
    Gain     = 4'd3,
    Settle   = 4'd4,
    Acquire  = 4'd5,
    Track    = 4'd6,
    Locked   = 4'd7,
    Failed   = 4'd8
  } state_t;

  state_t      current;
  logic [15:0] timer;
  logic        started;                     // sub-block start issued in this state
  logic        relock;                      // loss of lock: gain is kept
  logic        second_try;

  assign state = current;

  // Gain is kept through a relock, and an override skips its calibration.
  state_t after_search;
  always_comb
    if (relock || gain_override)
      after_search = Settle;
    else
      after_search = Gain;

  // OUTPUTS BY STATE
  always_comb begin
    bias_en       = 1'b1;
    cp_en         = 1'b0;
    preset        = PresetMid;
    lock_enable   = 1'b0;
    quantizer_run = 1'b0;
    probe         = 1'b0;
    track_run     = 1'b0;
    trim_run      = 1'b0;
    locked        = 1'b0;
    case (current)
      Idle:   bias_en = 1'b0;
      BiasUp: quantizer_run = 1'b1;
      Gain:   preset = gain_preset;
      Acquire: begin
        preset        = 2'd0;
        cp_en         = 1'b1;
        lock_enable   = 1'b1;
        quantizer_run = 1'b1;
        probe         = track_enable;
      end
      Track: begin
        preset        = 2'd0;
        cp_en         = 1'b1;
        lock_enable   = 1'b1;
        quantizer_run = 1'b1;
        probe         = 1'b1;
        track_run     = 1'b1;
        trim_run      = !trim_override;
      end
      Locked: begin
        preset        = 2'd0;
        cp_en         = 1'b1;
        lock_enable   = 1'b1;
        quantizer_run = 1'b1;
        locked        = 1'b1;
        track_run     = track_enable;
        trim_run      = track_enable && !trim_override;
      end
      default: ;
    endcase
  end

  // TRANSITIONS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current      <= BiasUp;
      timer        <= '0;
      started      <= 1'b0;
      relock       <= 1'b0;
      second_try   <= 1'b0;
      search_start <= 1'b0;
      gain_start   <= 1'b0;
      lost         <= 1'b0;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      search_start <= 1'b0;
      gain_start   <= 1'b0;
      timer        <= timer + 16'd1;
      if (lost_clear)
        lost <= 1'b0;

      if (!enable) begin
        current  <= Idle;
        timer    <= '0;
        cal_done <= 1'b0;
        cal_fail <= 1'b0;
      end else if (restart && current != Idle && current != BiasUp) begin
        current    <= Search;
        timer      <= '0;
        started    <= 1'b0;
        relock     <= 1'b0;
        second_try <= 1'b0;
        lost       <= 1'b0;
        cal_done   <= 1'b0;
        cal_fail   <= 1'b0;
      end else begin
        case (current)
          Idle: begin
            current <= BiasUp;
            timer   <= '0;
          end

          BiasUp:
            if (timer == 16'(BiasWait - 1)) begin
              current    <= Search;
              timer      <= '0;
              started    <= 1'b0;
              relock     <= 1'b0;
              second_try <= 1'b0;
            end

          // BAND SEARCH
          // The search waits for the divider to confirm an even modulus, because the first
          // cell gives floor(N/2) pulses a cycle and an odd word would read low.
          Search: begin
            if (band_override && !started) begin
              current <= after_search;
              timer   <= '0;
              started <= 1'b0;
            end else if (!started && even_confirmed) begin
              search_start <= 1'b1;
              started      <= 1'b1;
            end else if (started && search_done) begin
              timer   <= '0;
              started <= 1'b0;
              if (search_fail)
                current <= Failed;
              else
                current <= after_search;
            end else if (timer == 16'(StepTimeout - 1)) begin
              current <= Failed;
            end
          end

          // GAIN CALIBRATION
          Gain: begin
            if (!started) begin
              gain_start <= 1'b1;
              started    <= 1'b1;
            end else if (gain_done) begin
              current <= Settle;
              timer   <= '0;
              started <= 1'b0;
            end else if (timer == 16'(StepTimeout - 1)) begin
              current <= Failed;
            end
          end

          Settle:
            if (timer == 16'(ReleaseWait - 1)) begin
              current  <= Acquire;
              timer    <= '0;
              cal_done <= 1'b1;
            end

          // LOCK
          Acquire: begin
            if (lock_locked) begin
              if (track_enable)
                current <= Track;
              else
                current <= Locked;
              timer   <= '0;
            end else if (timer == 16'(LockTimeout - 1)) begin
              timer    <= '0;
              started  <= 1'b0;
              cal_done <= 1'b0;
              if (second_try) begin
                current <= Failed;
              end else begin
                current    <= Search;
                relock     <= 1'b0;
                second_try <= 1'b1;
              end
            end
          end

          // Tracking and trim run at the nearby word until the trim settles or times out. A lock
          // lost here was never held, so it counts as a failed try, as a time-out does.
          Track: begin
            if (lock_lost) begin
              timer    <= '0;
              started  <= 1'b0;
              cal_done <= 1'b0;
              if (second_try) begin
                current <= Failed;
              end else begin
                current    <= Search;
                relock     <= 1'b0;
                second_try <= 1'b1;
              end
            end else if ((timer >= 16'(ProbeCycles - 1) && (trim_done || trim_override))
                         || timer == 16'(TrackTimeout - 1)) begin
              current <= Locked;
              timer   <= '0;
            end
          end

          Locked: begin
            timer <= '0;
            if (lock_lost) begin
              current    <= Search;
              started    <= 1'b0;
              relock     <= 1'b1;
              second_try <= 1'b0;
              lost       <= 1'b1;
              cal_done   <= 1'b0;
            end
          end

          // The preset stays at vset_mid with the pump off until the next commit or start.
          Failed: begin
            timer    <= '0;
            cal_fail <= 1'b1;
          end

          default: current <= Idle;
        endcase
      end
    end
  end

endmodule
