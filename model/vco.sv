// LC oscillator frequency over vctrl for the band in force, linear between the fitted points.
module vco import guarsyn_model_pkg::*; (
  input  logic       plan,
  input  logic       bias_en,
  input  logic [4:0] band,
  input  real        offset_ppm,
  output curve_t     frequency,
  output int         version,               // counts the changes of frequency
  output logic       ready                  // toggled once frequency holds for the event
);

  real points [9];
  real table_hz [32][9];
  logic [4:0] band_used;
  logic bias_used;
  real offset_used;

  initial begin
    for (int k = 0; k < 9; k++)
      points[k] = param_real("vctrl_points", k);
    for (int code = 0; code < 32; code++)
      for (int k = 0; k < 9; k++)
        table_hz[code][k] = param_real($sformatf("vco_band_%02d", code), k);
    version = 0;
    ready = 1'b0;
    band_used = 5'd0;
    bias_used = 1'b0;
    offset_used = 0.0;
    frequency = curve_for(1'b0, 5'd0, 0.0);
  end

  // Segments 0 and 9 extend the end segments beyond the fitted points.
  function automatic curve_t curve_for(logic enabled, logic [4:0] code, real ppm);
    curve_t curve;
    real scale, slope;
    int index;
    scale = enabled ? 1.0 + 1.0e-6 * ppm : 0.0;
    curve.knees = 9;
    for (int k = 0; k < MaxKnees; k++)
      curve.knee[k] = (k < 9) ? points[k] : 0.0;
    for (int s = 0; s <= MaxKnees; s++) begin
      index = (s == 0) ? 0 : ((s > 8) ? 7 : s - 1);
      slope = (table_hz[code][index + 1] - table_hz[code][index]) / (points[index + 1] - points[index]);
      curve.slope[s] = scale * slope;
      curve.intercept[s] = scale * (table_hz[code][index] - slope * points[index]);
      curve.scale[s] = 1.0;
    end
    return curve;
  endfunction

  // The curve is rebuilt only when an input has changed, once the event has settled.
  always @(posedge plan or negedge plan) begin
    if (band != band_used || bias_en != bias_used || offset_ppm != offset_used) begin
      frequency <= curve_for(bias_en, band, offset_ppm);
      version <= version + 1;
      band_used <= band;
      bias_used <= bias_en;
      offset_used <= offset_ppm;
    end
    ready <= !ready;
  end

endmodule
