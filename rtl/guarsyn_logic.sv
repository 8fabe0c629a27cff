// Top of the synthesizer logic, joining the reference-clock sequence to the divider-clock quantizer.
module guarsyn_logic #(
  parameter logic [62:0] Seed             = 63'h1D3A5C7E91B246F8,
  parameter int          SearchWindowBits = 8,
  parameter int          GainWindowBits   = 10,
  parameter int          BiasWait         = 256,
  parameter int          ReleaseWait      = 256,
  parameter int          TrimWait         = 500,
  parameter logic [15:0] ProbeLow         = 16'h8001  // low half of the nearby word, 512 phases
) (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        rst_n,                // asynchronous assert, synchronous release in each domain
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  input  logic        early,
  input  logic [11:0] count,
  output logic        bias_en,
  output logic        cp_en,
  output logic [3:0]  p,
  output logic [4:0]  band,
  output logic [3:0]  gain,
  output logic [4:0]  trim_up,
  output logic [1:0]  preset,
  output logic        fcount_en,
  output logic        fcount_clear,
  output logic        locked
);

  // RESET RELEASE
  logic ref_reset_meta, ref_rst_n;
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      ref_reset_meta <= 1'b0;
      ref_rst_n      <= 1'b0;
    end else begin
      ref_reset_meta <= 1'b1;
      ref_rst_n      <= ref_reset_meta;
    end
  end

  logic div_reset_meta, div_rst_n;
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      div_reset_meta <= 1'b0;
      div_rst_n      <= 1'b0;
    end else begin
      div_reset_meta <= 1'b1;
      div_rst_n      <= div_reset_meta;
    end
  end

  // REGISTERS
  logic        enable, track_enable, band_override, gain_override, trim_override;
  logic        restart, lost_clear;
  logic [4:0]  nint;
  logic [23:0] frac;
  logic [4:0]  band_value, trim_value;
  logic [3:0]  gain_value;
  logic        lost, cal_done, cal_fail;
  logic [3:0]  state;
  logic        trim_done_seen;
  logic [4:0]  trim_seen;
  logic signed [9:0] estimate_seen;

  regs regs (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .addr(reg_addr), .wdata(reg_wdata), .write(reg_write), .rdata(reg_rdata),
    .enable(enable), .track_enable(track_enable), .band_override(band_override),
    .gain_override(gain_override), .trim_override(trim_override),
    .restart(restart), .lost_clear(lost_clear), .nint(nint), .frac(frac),
    .band_value(band_value), .gain_value(gain_value), .trim_value(trim_value),
    .locked(locked), .lost(lost), .cal_done(cal_done), .cal_fail(cal_fail),
    .trim_done(trim_done_seen), .state(state), .band(band), .gain(gain), .trim(trim_seen),
    .breakpoint(estimate_seen)
  );

  // SEQUENCE
  logic       even_confirmed;
  logic       search_start, search_done, search_fail, search_busy;
  logic       gain_start, gain_done, gain_busy;
  logic [1:0] gain_preset;
  logic       lock_locked, lock_lost;
  logic       next_bias_en, next_cp_en, next_locked;
  logic [1:0] next_preset;
  logic       lock_enable, quantizer_run, probe, track_run, trim_run;

  sequencer #(.BiasWait(BiasWait), .ReleaseWait(ReleaseWait)) sequencer (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .enable(enable), .restart(restart), .track_enable(track_enable),
    .band_override(band_override), .gain_override(gain_override), .trim_override(trim_override),
    .lost_clear(lost_clear),
    .even_confirmed(even_confirmed), .search_done(search_done), .search_fail(search_fail),
    .gain_done(gain_done), .gain_preset(gain_preset),
    .lock_locked(lock_locked), .lock_lost(lock_lost), .trim_done(trim_done_seen),
    .state(state), .search_start(search_start), .gain_start(gain_start),
    .bias_en(next_bias_en), .cp_en(next_cp_en), .preset(next_preset), .lock_enable(lock_enable),
    .quantizer_run(quantizer_run), .probe(probe), .track_run(track_run), .trim_run(trim_run),
    .locked(next_locked), .lost(lost), .cal_done(cal_done), .cal_fail(cal_fail)
  );

  logic [4:0] search_band;
  logic       search_fcount_en, search_fcount_clear;

  band_search #(.WindowBits(SearchWindowBits)) band_search (
    .clk(ref_clk), .rst_n(ref_rst_n), .start(search_start), .nint(nint), .frac(frac), .count(count),
    .band(search_band), .fcount_en(search_fcount_en), .fcount_clear(search_fcount_clear),
    .busy(search_busy), .done(search_done), .fail(search_fail)
  );

  logic [3:0] gain_code;
  logic       gain_fcount_en, gain_fcount_clear, unused_upper_half;

  gain_cal #(.WindowBits(GainWindowBits)) gain_cal (
    .clk(ref_clk), .rst_n(ref_rst_n), .start(gain_start), .nint(nint), .frac(frac), .count(count),
    .preset(gain_preset), .fcount_en(gain_fcount_en), .fcount_clear(gain_fcount_clear),
    .gain(gain_code), .upper_half(unused_upper_half), .busy(gain_busy), .done(gain_done)
  );

  // The detector's divider counter leaves reset with the reference domain. Its start value is
  // never used, because the slip is taken relative to the count at enable.
  lock_detect lock_detect (
    .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(ref_rst_n), .enable(lock_enable),
    .locked(lock_locked), .lost(lock_lost)
  );

  // ANALOG CONTROLS
  // Every control pin leaves a flop, so no decode glitch reaches the pump, the switches or the bank.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      bias_en      <= 1'b1;
      cp_en        <= 1'b0;
      preset       <= 2'd2;
      locked       <= 1'b0;
      band         <= 5'd16;
      gain         <= 4'd6;
      fcount_en    <= 1'b0;
      fcount_clear <= 1'b0;
    end else begin
      bias_en      <= next_bias_en;
      cp_en        <= next_cp_en;
      preset       <= next_preset;
      locked       <= next_locked;
      band         <= band_override ? band_value : search_band;
      gain         <= gain_override ? gain_value : gain_code;
      fcount_en    <= (search_busy && search_fcount_en) || (gain_busy && gain_fcount_en);
      fcount_clear <= (search_busy && search_fcount_clear) || (gain_busy && gain_fcount_clear);
    end
  end

  // CROSSING TO DIV_CLK
  // One bundle of controls crosses by a toggle handshake and is loaded at a divider edge. The
  // divider side answers with a snapshot of its results, which is stable until the next request.
  typedef struct packed {
    logic [4:0]  nint;
    logic [23:0] frac;
    logic        run;
    logic        track_run;
    logic        trim_run;
    logic        trim_override;
    logic [4:0]  trim_value;
  } bundle_t;

  typedef struct packed {
    logic              trim_done;
    logic [4:0]        trim_up;
    logic signed [9:0] estimate;
  } snapshot_t;

  localparam bundle_t   BundleReset   = {5'd24, 24'd0, 1'b1, 1'b0, 1'b0, 1'b0, 5'd16};
  localparam snapshot_t SnapshotReset = {1'b0, 5'd16, 10'd0};

  bundle_t   bundle_next, bundle_sent, bundle_div;
  snapshot_t snapshot;
  logic      request, request_meta, request_sync;
  logic      acknowledge, acknowledge_meta, acknowledge_sync;

  always_comb begin
    bundle_next.nint          = nint;
    bundle_next.frac          = probe ? {frac[23:16], ProbeLow} : frac;
    bundle_next.run           = quantizer_run;
    bundle_next.track_run     = track_run;
    bundle_next.trim_run      = trim_run;
    bundle_next.trim_override = trim_override;
    bundle_next.trim_value    = trim_value;
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      acknowledge_meta <= 1'b0;
      acknowledge_sync <= 1'b0;
    end else begin
      acknowledge_meta <= acknowledge;
      acknowledge_sync <= acknowledge_meta;
    end
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      request        <= 1'b0;
      bundle_sent    <= BundleReset;
      even_confirmed <= 1'b0;
      trim_done_seen <= 1'b0;
      trim_seen      <= 5'd16;
      estimate_seen  <= '0;
    end else if (request == acknowledge_sync) begin
      even_confirmed <= !bundle_sent.run;
      trim_done_seen <= snapshot.trim_done;
      trim_seen      <= snapshot.trim_up;
      estimate_seen  <= snapshot.estimate;
      bundle_sent    <= bundle_next;
      request        <= !request;
    end
  end

  logic [4:0]        trim_code;
  logic              trim_done;
  logic signed [9:0] estimate;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      request_meta <= 1'b0;
      request_sync <= 1'b0;
      acknowledge  <= 1'b0;
      bundle_div   <= BundleReset;
      snapshot     <= SnapshotReset;
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
      if (request_sync != acknowledge) begin
        bundle_div  <= bundle_sent;
        snapshot    <= {trim_done, trim_code, estimate};
        acknowledge <= request_sync;
      end
    end
  end

  // QUANTIZER
  // Held, it repeats NINT with p0 cleared, so that the count windows see an even modulus.
  logic [4:0]         modulus;
  logic signed [3:0]  unused_step;
  logic signed [31:0] accumulated;
  logic signed [5:0]  breakpoint_code;

  quantizer quantizer (
    .clk(div_clk), .rst_n(div_rst_n), .enable(bundle_div.run),
    .nint(bundle_div.run ? bundle_div.nint : {bundle_div.nint[4:1], 1'b0}),
    .frac(bundle_div.frac), .breakpoint(breakpoint_code), .seed(Seed),
    .modulus(modulus), .step_out(unused_step), .accumulated(accumulated)
  );

  assign p = 4'(modulus - 5'd16);

  // ARBITER CROSSING
  // The arbiter rewrites early most of a nanosecond after the later PFD edge, so a div_clk that
  // trails the divider by its clock tree would race the next decision. early is held instead at
  // the reference's falling edge, half a period from either decision. In lock every divider edge
  // lies near a reference rising edge, so the held bit is steady for about 5 ns either side of it,
  // and two div_clk flops hand the decision of the pair at edge k to the tracker after edge k+2.
  // The flow must keep the path into early_meta under half a reference period to hold that count.
  logic early_held, early_meta, early_sync;

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      early_held <= 1'b0;
    else
      early_held <= early;
  end

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      early_meta <= 1'b0;
      early_sync <= 1'b0;
    end else begin
      early_meta <= early_held;
      early_sync <= early_meta;
    end
  end

  // BREAKPOINT AND TRIM
  // Both hold while the phase of the running word leaves the estimate blind.
  logic covered;

  tracker tracker (
    .clk(div_clk), .rst_n(div_rst_n), .run(bundle_div.track_run), .early(early_sync),
    .accumulated(accumulated), .estimate(estimate), .code(breakpoint_code), .covered(covered)
  );

  pump_trim #(.WaitCycles(TrimWait)) pump_trim (
    .clk(div_clk), .rst_n(div_rst_n), .run(bundle_div.trim_run && covered), .estimate(estimate),
    .forced(bundle_div.trim_override), .forced_value(bundle_div.trim_value),
    .trim_up(trim_code), .done(trim_done)
  );

  assign trim_up = trim_code;

endmodule
