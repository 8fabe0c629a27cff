// Charge pump currents over the pump node voltage for the gain and trim codes in force.
module chargepump import guarsyn_model_pkg::*; (
  input  logic       up,
  input  logic       dn,
  input  logic       cp_en,
  input  logic       bias_en,
  input  logic [2:0] gain,
  input  logic [4:0] trim_up,
  input  real        beta,                  // extra scale of the up current
  input  real        vout,                  // pump node at the start of the interval
  output real        current,               // into the filter
  output logic       driving                // a source is on
);

  real points [9];
  real up_table [8][9];
  real down_table [8][9];
  real trim_ratio [32];
  real leak, vdd;

  initial begin
    for (int k = 0; k < 9; k++)
      points[k] = param_real("vctrl_points", k);
    for (int code = 0; code < 8; code++)
      for (int k = 0; k < 9; k++) begin
        up_table[code][k] = param_real($sformatf("pump_up_gain_%0d", code), k);
        down_table[code][k] = param_real($sformatf("pump_down_gain_%0d", code), k);
      end
    for (int code = 0; code < 32; code++)
      trim_ratio[code] = param_real("pump_trim_ratio", code);
    leak = param_scalar("pump_leak_a");
    vdd = param_scalar("vdd");
  end

  // COMPLIANCE
  // Beyond the fitted points each source falls linearly to zero at the rail it drives towards, and
  // holds its end current on the other side. The filter stops at the rail, so no node leaves the supply.
  function automatic real up_current(real v);
    if (v >= vdd)
      return 0.0;
    if (v > points[8])
      return up_table[gain][8] * (vdd - v) / (vdd - points[8]);
    return interpolate(v, points, up_table[gain]);
  endfunction

  function automatic real down_current(real v);
    if (v <= 0.0)
      return 0.0;
    if (v < points[0])
      return down_table[gain][0] * v / points[0];
    return interpolate(v, points, down_table[gain]);
  endfunction

  assign driving = cp_en && bias_en && (up || dn);

  always_comb begin
    if (!cp_en || !bias_en)
      current = leak;
    else begin
      current = 0.0;
      if (up)
        current += beta * trim_ratio[trim_up] * up_current(vout);
      if (dn)
        current -= down_current(vout);
    end
  end

endmodule
