// Real-number model of the analog blocks around the synthesizer logic, stepped event by event.
module guarsyn_model import guarsyn_model_pkg::*; (
  input  logic        tick,                 // toggled once an event
  input  logic        plan,                 // toggled after each event has settled
  input  real         now,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,

  // RUN SETTINGS
  input  real         start_vctrl,
  input  logic        align,
  input  real         phase_error,
  input  real         step_size,
  input  longint      step_cycle,
  input  real         modulation_hz,
  input  real         modulation_s,
  input  real         beta,
  input  real         offset_ppm,
  input  real         clock_delay,          // the logic's div_clk after the divider's

  // SCHEDULE AND RECORD
  output real         next_time,
  output logic        ref_clk,
  output longint      cycle,
  output real         ref_rise,
  output real         div_rise,
  output real         vctrl_at_rise,
  output real         frequency_now,
  output logic [4:0]  modulus,
  output logic [3:0]  p,
  output logic [4:0]  band,
  output logic [3:0]  gain,
  output logic [4:0]  trim_up,
  output logic [1:0]  preset,
  output logic        locked,
  output logic        early,
  output logic        bias_en,
  output logic        cp_en,
  output logic        fcount_en,
  output logic [11:0] count
);

  logic div_clk, logic_div_clk, up, dn, fcount_clear, pump_driving;
  real beta_held, offset_held;
  real ref_next, pfd_next, tree_next, divider_next, filter_next, soonest, limit, horizon;
  real pump_current, vpump_start, vctrl_start, vctrl_before, interval_area;
  trajectory_t trajectory;
  curve_t frequency;
  int frequency_version;
  logic ready;
  longint half_pulses;

  // BLOCKS
  reference reference (
    .tick, .now, .phase_error, .step_size, .step_cycle, .modulation_hz, .modulation_s,
    .ref_clk, .cycle, .rise_time(ref_rise), .next_event(ref_next)
  );

  pfd pfd (.tick, .now, .ref_clk, .div_clk, .up, .dn, .early, .next_event(pfd_next));

  chargepump chargepump (
    .up, .dn, .cp_en, .bias_en, .gain, .trim_up, .beta(beta_held), .vout(vpump_start), .now,
    .reset_time(pfd_next), .current(pump_current), .driving(pump_driving)
  );

  loopfilter loopfilter (
    .tick, .plan, .now, .limit, .start_vctrl, .current(pump_current), .driving(pump_driving), .preset, .trajectory,
    .vpump_start, .vctrl_start, .vctrl_before, .interval_area, .next_event(filter_next)
  );

  vco vco (.plan, .bias_en, .band, .offset_ppm(offset_held), .frequency, .version(frequency_version), .ready);

  divider divider (
    .tick, .ready, .now, .horizon, .align, .p, .frequency, .version(frequency_version), .trajectory,
    .vctrl_now(vctrl_start), .vctrl_before, .interval_area, .div_clk, .modulus, .half_pulses,
    .rise_time(div_rise), .next_event(divider_next)
  );

  fcount fcount (.tick, .half_pulses, .en(fcount_en), .clear(fcount_clear), .count);

  clock_tree clock_tree (.tick, .now, .delay(clock_delay), .source(div_clk), .delayed(logic_div_clk),
                         .next_event(tree_next));

  guarsyn_logic logic_core (
    .ref_clk, .div_clk(logic_div_clk), .rst_n, .reg_addr, .reg_wdata, .reg_write, .reg_rdata, .early, .count,
    .bias_en, .cp_en, .p, .band, .gain, .trim_up, .preset, .fcount_en, .fcount_clear, .locked
  );

  // OVERRIDES
  // Taken at the event so that the analog blocks do not recompute on every change of the inputs.
  initial begin
    beta_held = 1.0;
    offset_held = 0.0;
  end

  always @(posedge tick or negedge tick) begin
    beta_held <= beta;
    offset_held <= offset_ppm;
  end

  // NEXT EVENT
  // The logic's delayed edge can change the pump's trim, so it bounds the plans like the PFD's events.
  assign soonest = (ref_next < pfd_next) ? ref_next : pfd_next;
  assign limit = (soonest < tree_next) ? soonest : tree_next;
  assign horizon = (limit < filter_next) ? limit : filter_next;
  assign next_time = (horizon < divider_next) ? horizon : divider_next;

  // RECORD AT THE REFERENCE EDGE
  always @(posedge ref_clk) begin
    vctrl_at_rise <= vctrl_start;
    frequency_now <= rate_at(frequency, vctrl_start);
  end

  // ASSERTIONS
  always @(posedge div_clk) begin
    assert (!locked || (modulus >= 5'd19 && modulus <= 5'd29))
      else $error("modulus %0d outside 19 to 29 in lock at %0.6e s", modulus, now);
  end

  // Locked claims a closed loop: bias and pump on, preset released.
  always @(posedge ref_clk) begin
    assert (!locked || (bias_en && cp_en && preset == 2'd0))
      else $error("locked with bias_en %0d, cp_en %0d, preset %0d at %0.6e s", bias_en, cp_en, preset, now);
  end

endmodule
