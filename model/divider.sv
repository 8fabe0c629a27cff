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
  input  real         vctrl_now,            // filter at this event
  input  real         vctrl_before,         // filter at the event before
  input  real         interval_area,        // integral of vctrl between the two
  output logic        div_clk,
  output logic [4:0]  modulus,              // count of the division cycle in progress
  output longint      half_pulses,          // pulses on half since time 0, at the latest event
  output real         rise_time,            // latest div_clk rising edge
  output real         next_event
);

  real delay, top_hz, reference_period, vdd;
  real fastest;                             // highest count rate of the curve between 0 V and vdd
  real phase;                               // counted cycles of the cycle in progress, at last_time
  real last_time;
  logic rose;                               // div_clk rose at this event
  logic [4:0] ended;                        // count of the cycle that ended there
  real end_at;                              // end of the count, once it is known
  real rise_at;                             // div_clk edge that follows it
  longint half_done;                        // pulses of the finished cycles
  logic started;
  logic [3:0] word, word_before;            // p as seen after each event, and before its last change
  real word_changed;
  curve_t counting;
  int counting_version;
  trajectory_t planned;                     // trajectory of the interval that ends at the next event

  initial begin
    delay = param_scalar("divider_delay_s");
    top_hz = param_scalar("divider_top_hz");
    vdd = param_scalar("vdd");
    fastest = 0.0;
    reference_period = 1.0 / param_scalar("reference_hz");
    phase = 0.0;
    last_time = 0.0;
    end_at = NoEvent;
    rise_at = NoEvent;
    half_done = 0;
    word_changed = -1.0;
    counting_version = -1;
    started = 1'b0;
    rose = 1'b0;
    ended = 5'd0;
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

  function automatic void counting_for(const ref curve_t oscillator, input real top, ref curve_t result);
    /* verilator no_inline_task */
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
      crossing_v = (b != 0.0) ? (top - a) / b : low;
      if (crossing_v > low && crossing_v < high && n < MaxKnees - 1) begin
        result.scale[n] = (a + b * inside_point(low, crossing_v) > top) ? 0.5 : 1.0;
        result.knee[n] = crossing_v;
        n++;
        result.intercept[n] = a;
        result.slope[n] = b;
        result.scale[n] = (a + b * inside_point(crossing_v, high) > top) ? 0.5 : 1.0;
      end else
        result.scale[n] = (a + b * inside_point(low, high) > top) ? 0.5 : 1.0;
    end
    result.knees = n;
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

  // EDGES
  // The count ends between events and its div_clk edge follows by the retiming delay. The P latch
  // takes the word that p held when the count ended.
  always @(posedge tick or negedge tick) begin
    rose <= 1'b0;
    if (div_clk)
      div_clk <= 1'b0;
    if (!started)
      modulus <= 5'd16 + {1'b0, p};
    else if (rise_at <= now) begin
      div_clk <= 1'b1;
      rise_time <= now;
      rose <= 1'b1;
      ended <= modulus;
      modulus <= 5'd16 + {1'b0, (word_changed > end_at) ? word_before : word};
    end
  end

  // ADVANCE AND PLAN
  // The count of the last interval comes from the filter's own integral of vctrl, unless vctrl
  // crossed a knee of the rate. The end of the count is solved only when it falls before the next
  // event of another block, since the trajectory holds only until then.
  always @(posedge ready or negedge ready) begin
    real advance, phase_now, solved;
    logic [4:0] count_now;
    int segment;
    if (started) begin
      segment = segment_of(counting, vctrl_before);
      if (segment == segment_of(counting, vctrl_now))
        advance = counting.scale[segment] * (counting.intercept[segment] * (now - last_time)
                                             + counting.slope[segment] * interval_area);
      else
        advance = count_between(counting, planned, last_time, now);
      phase_now = phase + advance;
      count_now = rose ? ended : modulus;
      if (rose) begin
        phase_now -= real'(count_now);
        half_done <= half_done + longint'(count_now[4:1]);
        half_pulses <= half_done + longint'(count_now[4:1]) + pulses_in(phase_now, modulus);
      end else if (end_at <= now)
        half_pulses <= half_done + longint'(count_now[4:1]) + pulses_in(phase_now - real'(count_now), 5'd31);
      else
        half_pulses <= half_done + pulses_in(phase_now, count_now);
    end else begin
      phase_now = align ? start_phase(real'(5'd16 + {1'b0, p}), rate_at(frequency, vctrl_now)) : 0.0;
      half_pulses <= 0;
      started <= 1'b1;
    end
    phase <= phase_now;
    last_time <= now;

    if (p != word) begin
      assert (!(rise_at < NoEvent && word_changed > end_at))
        else $error("p changed twice between the end of a count and its div_clk edge at %0.6e s", now);
      word_before <= word;
      word <= p;
      word_changed <= now;
    end
    assert (rate_at(frequency, vctrl_now) >= 0.0)
      else $error("oscillator frequency negative at %0.6e s", now);

    // Blocking, so that the plan below counts on the new curve and no copy is kept for the delay.
    /* verilator lint_off BLKSEQ */
    planned = trajectory;
    if (version != counting_version) begin
      counting_for(frequency, top_hz, counting);
      counting_version = version;
      fastest = rate_at(counting, 0.0) > rate_at(counting, vdd) ? rate_at(counting, 0.0) : rate_at(counting, vdd);
      for (int k = 0; k < counting.knees; k++)
        if (counting.knee[k] > 0.0 && counting.knee[k] < vdd && rate_at(counting, counting.knee[k]) > fastest)
          fastest = rate_at(counting, counting.knee[k]);
    end
    /* verilator lint_on BLKSEQ */

    // No count can end before the horizon at less than the highest rate, since vctrl stays
    // between 0 V and vdd, so most events skip the solve.
    if (rise_at == NoEvent || rise_at <= now) begin
      end_at <= NoEvent;
      rise_at <= NoEvent;
      if (fastest * (horizon - now) < real'(modulus) - phase_now)
        solved = NoEvent;
      else
        solved = count_reached(counting, trajectory, now, real'(modulus) - phase_now, horizon);
      if (solved < NoEvent) begin
        end_at <= solved;
        rise_at <= solved + delay;
      end
    end
  end

endmodule
