// Multi-modulus divider 16 to 31 with its P latch, retiming delay and top input frequency.
module divider import guarsyn_model_pkg::*; (
  input  logic        tick,
  input  logic        ready,                // toggled once the logic and the oscillator have settled
  input  real         now,
  input  real         horizon,              // next event of every other block
  input  logic        align,                // first edge one reference period after time 0
  input  logic [3:0]  p,
  input  curve_t      frequency,
  input  int          version,
  input  trajectory_t trajectory,
  output logic        div_clk,
  output logic [4:0]  modulus,              // count of the division cycle in progress
  output longint      half_pulses,          // pulses on half since time 0, at the latest event
  output real         rise_time,            // latest div_clk rising edge
  output real         next_event
);

  real delay, top_hz, reference_period;
  real phase;                               // counted cycles of the cycle in progress, at last_time
  real last_time;
  real end_at;                              // end of the count, once it is known
  real rise_at;                             // div_clk edge that follows it
  longint half_done;                        // pulses of the finished cycles
  logic started, initialized;
  real start_value;
  logic [4:0] start_modulus;
  logic [3:0] word, word_before;            // p as seen after each event, and before its last change
  real word_changed;
  curve_t counting;
  int counting_version;

  initial begin
    delay = param_scalar("divider_delay_s");
    top_hz = param_scalar("divider_top_hz");
    reference_period = 1.0 / param_scalar("reference_hz");
    phase = 0.0;
    last_time = 0.0;
    end_at = NoEvent;
    rise_at = NoEvent;
    half_done = 0;
    word_changed = -1.0;
    counting_version = -1;
    started = 1'b0;
    initialized = 1'b0;
    div_clk = 1'b0;
    rise_time = -1.0;
  end

  // COUNTING RATE
  // Above the top frequency the first cell misses every other input edge, so the count runs at
  // half the oscillator rate. The crossing of the top frequency is a segment knee of its own.
  function automatic real inside_point(real low, real high);
    if (low < -1.0e29)
      return high - 1.0;
    if (high > 1.0e29)
      return low + 1.0;
    return 0.5 * (low + high);
  endfunction

  function automatic curve_t counting_for(const ref curve_t oscillator);
    curve_t result;
    int n;
    real crossing_v, low, high, a, b;
    result = oscillator;
    n = 0;
    for (int s = 0; s <= oscillator.knees; s++) begin
      low = (s == 0) ? -1.0e30 : oscillator.knee[s - 1];
      high = (s == oscillator.knees) ? 1.0e30 : oscillator.knee[s];
      a = oscillator.intercept[s];
      b = oscillator.slope[s];
      if (s > 0) begin
        result.knee[n] = low;
        n++;
      end
      result.intercept[n] = a;
      result.slope[n] = b;
      crossing_v = (b != 0.0) ? (top_hz - a) / b : low;
      if (crossing_v > low && crossing_v < high && n < MaxKnees - 1) begin
        result.scale[n] = (a + b * inside_point(low, crossing_v) > top_hz) ? 0.5 : 1.0;
        result.knee[n] = crossing_v;
        n++;
        result.intercept[n] = a;
        result.slope[n] = b;
        result.scale[n] = (a + b * inside_point(crossing_v, high) > top_hz) ? 0.5 : 1.0;
      end else
        result.scale[n] = (a + b * inside_point(low, high) > top_hz) ? 0.5 : 1.0;
    end
    result.knees = n;
    return result;
  endfunction

  function automatic real start_phase(real cycles, real rate);
    real remaining;
    remaining = rate * (reference_period - delay);
    return (remaining < cycles) ? cycles - remaining : 0.0;
  endfunction

  function automatic longint pulses_in(real cycles, logic [4:0] cycle_count);
    real capped;
    capped = (cycles < 0.0) ? 0.0 : ((cycles > real'(cycle_count)) ? real'(cycle_count) : cycles);
    return longint'($floor(capped / 2.0));
  endfunction

  assign next_event = started ? rise_at : 0.0;

  // ADVANCE TO THE EVENT
  // The count ends between events and its div_clk edge follows by the retiming delay. The P latch
  // takes the word that p held when the count ended.
  always @(posedge tick or negedge tick) begin
    real phase_start, phase_now;
    logic [4:0] count_now, next_modulus;
    if (started) begin
      phase_start = initialized ? phase : start_value;
      count_now = initialized ? modulus : start_modulus;
      phase_now = phase_start + count_between(counting, trajectory, last_time, now);
      initialized <= 1'b1;
      last_time <= now;
      if (div_clk)
        div_clk <= 1'b0;
      if (rise_at <= now) begin
        next_modulus = 5'd16 + {1'b0, (word_changed > end_at) ? word_before : word};
        div_clk <= 1'b1;
        rise_time <= now;
        phase <= phase_now - real'(count_now);
        half_done <= half_done + longint'(count_now[4:1]);
        half_pulses <= half_done + longint'(count_now[4:1]) + pulses_in(phase_now - real'(count_now), next_modulus);
        modulus <= next_modulus;
      end else begin
        phase <= phase_now;
        modulus <= count_now;
        if (end_at <= now)
          half_pulses <= half_done + longint'(count_now[4:1]) + pulses_in(phase_now - real'(count_now), 5'd31);
        else
          half_pulses <= half_done + pulses_in(phase_now, count_now);
      end
    end
  end

  // PLAN THE END OF THE COUNT
  // Solved only when it falls before the next event of another block, since the trajectory
  // holds only until then.
  always @(posedge ready or negedge ready) begin
    real solved, base_phase;
    logic [4:0] base_modulus;
    curve_t fresh;
    if (version != counting_version) begin
      fresh = counting_for(frequency);
      counting <= fresh;
      counting_version <= version;
    end
    if (p != word) begin
      assert (!(rise_at < NoEvent && word_changed > end_at))
        else $error("p changed twice between the end of a count and its div_clk edge at %0.6e s", now);
      word_before <= word;
      word <= p;
      word_changed <= now;
    end
    assert (rate_at(frequency, vctrl_at(trajectory, now)) >= 0.0)
      else $error("oscillator frequency negative at %0.6e s", now);
    if (!started) begin
      base_modulus = 5'd16 + {1'b0, p};
      base_phase = align ? start_phase(real'(base_modulus), rate_at(frequency, vctrl_at(trajectory, now))) : 0.0;
      started <= 1'b1;
      start_modulus <= base_modulus;
      start_value <= base_phase;
    end else begin
      base_modulus = initialized ? modulus : start_modulus;
      base_phase = initialized ? phase : start_value;
    end

    if (rise_at == NoEvent || rise_at <= now) begin
      end_at <= NoEvent;
      rise_at <= NoEvent;
      if (version != counting_version)
        solved = count_reached(fresh, trajectory, last_time, real'(base_modulus) - base_phase, horizon);
      else
        solved = count_reached(counting, trajectory, last_time, real'(base_modulus) - base_phase, horizon);
      if (solved < NoEvent) begin
        end_at <= solved;
        rise_at <= solved + delay;
      end
    end
  end

endmodule
