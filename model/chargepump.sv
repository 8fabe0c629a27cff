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
  output real        current                // into the filter
);

  real points [9];
  real up_table [8][9];
  real down_table [8][9];
  real trim_ratio [32];
  real leak;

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
  end

  // Outside the fitted points the end currents are held.
  always_comb begin
    if (!cp_en || !bias_en)
      current = leak;
    else begin
      current = 0.0;
      if (up)
        current += beta * trim_ratio[trim_up] * interpolate(vout, points, up_table[gain]);
      if (dn)
        current -= interpolate(vout, points, down_table[gain]);
    end
  end

endmodule
