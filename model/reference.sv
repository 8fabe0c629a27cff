// Reference clock with an optional phase error, phase step and sinusoidal phase modulation.
module reference import guarsyn_model_pkg::*; (
  input  logic    tick,
  input  real     now,
  input  real     phase_error,              // delay of every edge (s)
  input  real     step_size,                // added to every edge from step_cycle on (s)
  input  longint  step_cycle,
  input  real     modulation_hz,
  input  real     modulation_s,             // peak phase deviation (s)
  output logic    ref_clk,
  output longint  cycle,                    // rising edges so far
  output real     rise_time,                // time of the latest rising edge
  output real     next_event
);

  real period;

  function automatic real rise_of(longint index);
    real nominal, t;
    nominal = period * real'(index);
    t = nominal + phase_error;
    if (index >= step_cycle)
      t += step_size;
    if (modulation_hz > 0.0)
      t += modulation_s * $sin(2.0 * 3.14159265358979323846 * modulation_hz * nominal);
    return t;
  endfunction

  initial begin
    period = 1.0 / param_scalar("reference_hz");
    ref_clk = 1'b0;
    cycle = 0;
    rise_time = -period;
    next_event = rise_of(1);
  end

  always @(posedge tick or negedge tick) begin
    if (next_event <= now) begin
      if (!ref_clk) begin
        ref_clk <= 1'b1;
        cycle <= cycle + 1;
        rise_time <= now;
        next_event <= now + 0.5 * period;
      end else begin
        ref_clk <= 1'b0;
        next_event <= rise_of(cycle + 1);
      end
    end
  end

endmodule
