// Runs the whole logic around a coarse behavioural loop: oscillator bands, preset, pump, filter and counter.
`timescale 1ns / 1fs
module guarsyn_logic_tb;

  localparam real ReferencePeriod = 10.0;   // ns
  localparam real TapLow = 0.543, TapMid = 0.840, TapHigh = 1.138;
  localparam real BandStep = 0.0065;
  localparam real R1 = 30.0e3, C1 = 50.0e-12;
  localparam real ResetOverlap = 0.125;     // ns

  logic        ref_clk = 1'b1;            // rising edges at multiples of the period
  logic        div_clk = 1'b0;
  logic        rst_n;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic [15:0] reg_rdata;
  logic        early = 1'b0;
  logic [11:0] count = '0;
  logic        bias_en, cp_en, fcount_en, fcount_clear, locked;
  logic [3:0]  p;
  logic [4:0]  band, trim_up;
  logic [3:0]  gain;
  logic [1:0]  preset;

  guarsyn_logic dut (.*);

  // PLANT SETTINGS
  real    centre_hz;                        // band 16 at vset_mid
  real    kvco;                             // Hz/V
  real    beta;                             // Iup / Idn at trim 16
  int     pump_broken;                      // pump never reaches the filter
  int     cycles;
  int     trace = 0;                        // print the loop every so many divider edges
  string  scenario;

  // PLANT STATE
  real    vctrl = TapMid, vc1 = TapMid, frequency = 2.4e9;
  longint counted = 0;                      // oscillator periods at the last divider edge
  real    last_edge = 0.0;
  longint half_pulses = 0;
  int     last_length = 24;
  longint window_start = 0;
  int     odd_in_window = 0;
  int     window_count = 0;
  longint paired = 0;                       // reference edge index of the divider edge
  logic   pump_started = 1'b0;
  int     lock_cycle = -1, fail_cycle = -1, unlock_events = 0;
  real    error_sum = 0.0;
  int     error_count = 0;
  int     ref_cycle = 0;

  always #(ReferencePeriod / 2.0) ref_clk = ~ref_clk;
  always @(posedge ref_clk) ref_cycle <= ref_cycle + 1;

  function automatic real oscillator(input real voltage);
    return centre_hz * (1.0 - BandStep * (real'(band) - 16.0)) + kvco * (voltage - TapMid);
  endfunction

  function automatic real tap(input logic [1:0] code);
    case (code)
      2'd1: return TapLow;
      2'd3: return TapHigh;
      default: return TapMid;
    endcase
  endfunction

  // PRESET AND BIG CAPACITOR
  always @(posedge ref_clk) begin
    if (preset != 2'd0) begin
      vctrl = tap(preset);
      vc1 += (vctrl - vc1) * ReferencePeriod / 1500.0;
    end
  end

  // FREQUENCY COUNTER
  // The first cell gives floor(N/2) pulses a division cycle, so an odd word reads low.
  function automatic longint pulses_now();
    real partial;
    partial = ($realtime - last_edge) * 1.0e-9 * frequency;
    if (partial > last_length) partial = last_length;
    return half_pulses + longint'($floor(partial / 2.0));
  endfunction

  always @(posedge fcount_clear) begin
    count <= '0;
  end

  always @(posedge fcount_en) begin
    window_start = pulses_now();
    window_count++;
    count <= 12'bx;
  end

  always @(negedge fcount_en) begin
    if (rst_n === 1'b1)
      count <= #1 12'(pulses_now() - window_start);
  end

  // DIVIDER, ARBITER AND PUMP
  initial begin
    int  length, next_length;
    real edge_time, phase_error, charge, up_current, down_current;
    length = 24;
    next_length = 24;
    last_edge = 0.0;
    #50;
    forever begin
      edge_time = last_edge + length * 1.0e9 / frequency;
      if (edge_time < $realtime) edge_time = $realtime;
      #(edge_time - $realtime);
      div_clk = 1'b1;
      counted += length;
      half_pulses += length / 2;
      if (fcount_en && length % 2 == 1) odd_in_window++;
      last_edge = edge_time;
      last_length = next_length;

      // Each divider edge pairs with the next reference edge from the release on. Past one
      // period the tristate detector slips and keeps the sign, which gives its frequency pull.
      if (cp_en && preset == 2'd0) begin
        if (!pump_started) paired = longint'($floor(edge_time / ReferencePeriod + 0.5));
        else paired++;
        pump_started = 1'b1;
      end else begin
        pump_started = 1'b0;
        paired = longint'($floor(edge_time / ReferencePeriod + 0.5));
      end
      phase_error = edge_time - paired * ReferencePeriod;
      while (phase_error > ReferencePeriod) begin
        paired++;
        phase_error -= ReferencePeriod;
      end
      while (phase_error < -ReferencePeriod) begin
        paired--;
        phase_error += ReferencePeriod;
      end
      #0.001 early = phase_error > 0.0;

      if (cp_en && !pump_broken && preset == 2'd0) begin
        down_current = 100.0e-6 * (0.4 + 0.1 * gain);
        up_current = down_current * beta * (1.0 + 0.01 * (real'(trim_up) - 16.0));
        charge = up_current * ((phase_error > 0.0 ? phase_error : 0.0) + ResetOverlap) * 1.0e-9
               - down_current * ((phase_error < 0.0 ? -phase_error : 0.0) + ResetOverlap) * 1.0e-9;
        vc1 += charge / C1;
        vctrl = vc1 + R1 * charge / (ReferencePeriod * 1.0e-9);
        if (trace != 0 && counted % (24 * trace) < 24)
          $display("trace %0d %0.3f %0.4f %0.6e %0d", ref_cycle, phase_error, vctrl, frequency, dut.sequencer.current);
        if (locked) begin
          error_sum += phase_error;
          error_count++;
        end
      end else if (preset == 2'd0) begin
        vctrl = vc1;
      end
      if (vctrl < 0.0) vctrl = 0.0;
      if (vctrl > 1.8) vctrl = 1.8;
      frequency = oscillator(vctrl);

      length = next_length;
      next_length = 16 + p;
      #(length * 0.5e9 / frequency) div_clk = 1'b0;
    end
  end

  // REGISTER PORT
  task automatic write_register(input logic [3:0] address, input logic [15:0] value);
    @(negedge ref_clk);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [15:0] value);
    @(negedge ref_clk);
    reg_addr = address;
    #1 value = reg_rdata;
  endtask

  task automatic write_ratio(input int nint, input int frac);
    write_register(4'h1, 16'(nint));
    write_register(4'h2, 16'(frac >> 16));
    write_register(4'h3, 16'(frac & 16'hFFFF));
  endtask

  // Counts reference cycles until the state register shows a given state, or the limit.
  task automatic wait_state(input logic [3:0] wanted, input int limit, output int waited);
    logic [15:0] status;
    waited = 0;
    do begin
      read_register(4'h4, status);
      waited++;
    end while (status[8:5] != wanted && waited < limit);
  endtask

  task automatic report();
    logic [15:0] status, value;
    read_register(4'h4, status);
    $display("locked %0d", locked);
    $display("status_locked %0d", status[0]);
    $display("lost %0d", status[1]);
    $display("cal_done %0d", status[2]);
    $display("cal_fail %0d", status[3]);
    $display("state %0d", status[8:5]);
    $display("band %0d", band);
    $display("status_band %0d", status[13:9]);
    $display("gain %0d", gain);
    $display("trim_up %0d", trim_up);
    read_register(4'h7, value);
    $display("trim_register %0d", value[4:0]);
    read_register(4'h8, value);
    $display("breakpoint %0d", $signed(value));
    $display("preset %0d", preset);
    $display("cp_en %0d", cp_en);
    $display("odd_in_window %0d", odd_in_window);
    $display("windows %0d", window_count);
    $display("lock_cycle %0d", lock_cycle);
    $display("mean_error_ps %0.1f", error_count > 0 ? 1000.0 * error_sum / error_count : 0.0);
    $display("vctrl %0.3f", vctrl);
  endtask

  always @(posedge ref_clk) if (locked && lock_cycle < 0) lock_cycle = ref_cycle;

  initial begin
    int waited;
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "missing +scenario");
    if (!$value$plusargs("centre_hz=%f", centre_hz)) $fatal(1, "missing +centre_hz");
    if (!$value$plusargs("kvco=%f", kvco)) $fatal(1, "missing +kvco");
    if (!$value$plusargs("beta=%f", beta)) $fatal(1, "missing +beta");
    if (!$value$plusargs("pump_broken=%d", pump_broken)) $fatal(1, "missing +pump_broken");
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "missing +cycles");
    void'($value$plusargs("trace=%d", trace));
    #1 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);          // the register block leaves reset two cycles later

    // Cold start at the reset word
    if (scenario == "reset_word") begin
      repeat (cycles) @(posedge ref_clk);
    end

    // Cold start at a word committed by the FRAC_LO write
    else if (scenario == "written_word") begin
      write_ratio(23, 'hFD70A4);
      repeat (cycles) @(posedge ref_clk);
    end

    // A commit during acquisition goes back to band search and locks at the new word
    else if (scenario == "commit_in_acquire") begin
      wait_state(4'd5, 40000, waited);
      $display("acquire_reached %0d", waited < 40000);
      write_ratio(24, 'h99999A);
      wait_state(4'd2, 100, waited);
      $display("search_after_commit %0d", waited < 100);
      repeat (cycles) @(posedge ref_clk);
    end

    // A commit after CAL_FAIL starts the search again, which fails again with the same plant
    else if (scenario == "fail_then_commit") begin
      wait_state(4'd8, cycles, waited);
      $display("first_fail_cycles %0d", ref_cycle);
      write_ratio(24, 'h400000);
      wait_state(4'd2, 100, waited);
      $display("search_after_commit %0d", waited < 100);
      wait_state(4'd8, cycles, waited);
      $display("second_fail_cycles %0d", waited);
    end

    // The oscillator moves 2 % up in lock, past the reach of vctrl, and the search runs again
    else if (scenario == "lose_lock") begin
      wait_state(4'd7, cycles, waited);
      $display("first_band %0d", band);
      $display("first_gain %0d", gain);
      $display("first_trim %0d", trim_up);
      centre_hz = centre_hz * 1.02;
      wait_state(4'd2, 20000, waited);
      $display("search_after_loss %0d", waited < 20000);
      wait_state(4'd7, cycles, waited);
    end

    else $fatal(1, "unknown scenario %s", scenario);
    report();
    $finish;
  end

endmodule
