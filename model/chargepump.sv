// Charge pump currents over the pump node voltage for the gain and trim codes in force.
module chargepump import guarsyn_model_pkg::*; (
  input  logic       up,
  input  logic       dn,
  input  logic       cp_en,
  input  logic       bias_en,
  input  logic [3:0] gain,
  input  logic [4:0] trim_up,
  input  real        beta,                  // extra scale of the up current
  input  real        vout,                  // pump node at the start of the interval
  input  real        now,
  input  real        reset_time,            // end of the reset overlap while both sides are on
  output real        current,               // into the filter
  output logic       driving                // a source is on
);

  int table_gain, table_trim;                 // the codes at which the charge table was measured

  real points [9];
  real up_table [GainCodes][9];
  real down_table [GainCodes][9];
  real trim_ratio [32];
  real leak, vdd;
  real outer_v [OuterPoints];
  real extended_v [OuterPoints + 2];
  real up_extended [GainCodes][OuterPoints + 2];
  real down_extended [GainCodes][OuterPoints + 2];
  real charge_error [ChargePoints];
  real charge_v [ChargeTaps];
  real charge_table [ChargeTaps][ChargePoints];
  real up_start, down_start, overlap_current;
  real memory, last_charge;                   // one-cycle memory and the charge of the cycle before

  initial begin
    for (int k = 0; k < 9; k++)
      points[k] = param_real("vctrl_points", k);
    for (int code = 0; code < GainCodes; code++)
      for (int k = 0; k < 9; k++) begin
        up_table[code][k] = param_real($sformatf("pump_up_gain_%0d", code), k);
        down_table[code][k] = param_real($sformatf("pump_down_gain_%0d", code), k);
      end
    for (int code = 0; code < 32; code++)
      trim_ratio[code] = param_real("pump_trim_ratio", code);
    table_gain = int'(param_scalar("pump_charge_gain"));
    table_trim = int'(param_scalar("pump_charge_trim"));
    if (table_gain < 0 || table_gain >= GainCodes || table_trim < 0 || table_trim >= 32)
      $fatal(1, "pump_charge_gain %0d or pump_charge_trim %0d lies outside the codes", table_gain, table_trim);
    leak = param_scalar("pump_leak_a");
    vdd = param_scalar("vdd");
    for (int k = 0; k < OuterPoints; k++)
      outer_v[k] = param_real("pump_outer_v", k);
    for (int code = 0; code < GainCodes; code++)
      extend(code);
    for (int k = 0; k < ChargePoints; k++)
      charge_error[k] = param_real("pump_charge_error_s", k);
    for (int tap = 0; tap < ChargeTaps; tap++) begin
      charge_v[tap] = param_real("pump_charge_v", tap);
      for (int k = 0; k < ChargePoints; k++)
        charge_table[tap][k] = param_real("pump_charge_c", tap * ChargePoints + k);
    end
    memory = param_scalar("pump_memory_ratio");
    up_start = 0.0;
    down_start = 0.0;
    overlap_current = 0.0;
    last_charge = 0.0;
  end

  // COMPLIANCE
  // Beyond the fitted points each source follows the DC sweep's ratios to its nearer end point, which
  // reach 0.05 V from either rail. Past the sweep the source that drives towards a rail falls linearly
  // to zero there and the other holds, so the filter stops at the rail and no node leaves the supply.
  // This sag is the transistors': at ss the up source at 160 uA and above gives way beyond 1.25 V, and
  // a loop locked at 1.25 V swings its pump node over the lock point, so its bandwidth lies about 3 %
  // under a linear loop that takes the lock point's current (tests/test_modelbench.py, compliance).
  function automatic void extend(int code);
    int low, k;
    low = 0;
    for (k = 0; k < OuterPoints; k++)
      if (outer_v[k] < points[0])
        low++;
    for (k = 0; k < OuterPoints; k++) begin
      extended_v[(k < low) ? k : k + 2] = outer_v[k];
      up_extended[code][(k < low) ? k : k + 2] = param_real($sformatf("pump_up_outer_gain_%0d", code), k);
      down_extended[code][(k < low) ? k : k + 2] = param_real($sformatf("pump_down_outer_gain_%0d", code), k);
    end
    extended_v[low] = points[0];
    extended_v[low + 1] = points[8];
    up_extended[code][low] = 1.0;
    up_extended[code][low + 1] = 1.0;
    down_extended[code][low] = 1.0;
    down_extended[code][low + 1] = 1.0;
  endfunction

  function automatic real outer_ratio(real v, real ratio [OuterPoints + 2], logic to_ground);
    int k;
    if (v <= extended_v[0])
      return to_ground ? ratio[0] * ((v > 0.0) ? v : 0.0) / extended_v[0] : ratio[0];
    if (v >= extended_v[OuterPoints + 1])
      return to_ground ? ratio[OuterPoints + 1] :
             ratio[OuterPoints + 1] * ((v < vdd) ? vdd - v : 0.0) / (vdd - extended_v[OuterPoints + 1]);
    k = 0;
    while (v > extended_v[k + 1])
      k++;
    return ratio[k] + (ratio[k + 1] - ratio[k]) * (v - extended_v[k]) / (extended_v[k + 1] - extended_v[k]);
  endfunction

  function automatic real source_current(real fitted [9], real extended [OuterPoints + 2], logic to_ground, real v);
    if (v < points[0])
      return fitted[0] * outer_ratio(v, extended, to_ground);
    if (v > points[8])
      return fitted[8] * outer_ratio(v, extended, to_ground);
    return interpolate(v, points, fitted);
  endfunction

  function automatic real up_current(int code, real v);
    return source_current(up_table[code], up_extended[code], 1'b0, v);
  endfunction

  function automatic real down_current(int code, real v);
    return source_current(down_table[code], down_extended[code], 1'b1, v);
  endfunction

  // CHARGE CURVE
  // The table is measured at the codes that the parameter file names (pump_charge_gain and
  // pump_charge_trim). The model keeps the sources' current times width at every code and adds, in
  // the reset overlap, the table's departure from those codes' current times width at the same phase
  // error and voltage. A departure is mostly a width error of the PFD's outputs, which delivers the
  // code in force's own current, so it is scaled by the mean of the two sides' current ratios to the
  // table's codes, the up side's with its trim and beta:
  //   departure x (beta trim_ratio[trim] I_up(gain) / (trim_ratio[table_trim] I_up(table_gain))
  //                + I_down(gain) / I_down(table_gain)) / 2
  // The mean keeps the charge continuous at zero phase error, where a side-by-side scale would open a
  // step. Beyond the table's phase errors and its end taps the departure is held at its end value,
  // and beyond the fitted points it follows the source that gives way at that end, so that it never
  // drives the pump node into a rail.
  function automatic real table_charge(real error, real v);
    real at_tap [ChargeTaps];
    int k, tap;
    k = 0;
    while (k < ChargePoints - 2 && error > charge_error[k + 1])
      k++;
    for (tap = 0; tap < ChargeTaps; tap++)
      at_tap[tap] = charge_table[tap][k] + (charge_table[tap][k + 1] - charge_table[tap][k]) *
                    (error - charge_error[k]) / (charge_error[k + 1] - charge_error[k]);
    if (v <= charge_v[0])
      return at_tap[0];
    if (v >= charge_v[ChargeTaps - 1])
      return at_tap[ChargeTaps - 1];
    tap = 0;
    while (v > charge_v[tap + 1])
      tap++;
    return at_tap[tap] + (at_tap[tap + 1] - at_tap[tap]) * (v - charge_v[tap]) / (charge_v[tap + 1] - charge_v[tap]);
  endfunction

  function automatic real departure(real error, real overlap, real v);
    real held, tap_v, up_width, down_width, rail;
    held = (error < charge_error[0]) ? charge_error[0] :
           (error > charge_error[ChargePoints - 1]) ? charge_error[ChargePoints - 1] : error;
    tap_v = (v < charge_v[0]) ? charge_v[0] : (v > charge_v[ChargeTaps - 1]) ? charge_v[ChargeTaps - 1] : v;
    up_width = overlap + ((held > 0.0) ? held : 0.0);
    down_width = overlap + ((held < 0.0) ? -held : 0.0);
    rail = (v < points[0]) ? outer_ratio(v, down_extended[table_gain], 1'b1) :
           (v > points[8]) ? outer_ratio(v, up_extended[table_gain], 1'b0) : 1.0;
    return rail * (table_charge(held, tap_v) - trim_ratio[table_trim] * up_current(table_gain, tap_v) * up_width
                   + down_current(table_gain, tap_v) * down_width);
  endfunction

  function automatic real code_scale(real v);
    real up_table_current, down_table_current, tap_v;
    tap_v = (v < charge_v[0]) ? charge_v[0] : (v > charge_v[ChargeTaps - 1]) ? charge_v[ChargeTaps - 1] : v;
    up_table_current = trim_ratio[table_trim] * up_current(table_gain, tap_v);
    down_table_current = down_current(table_gain, tap_v);
    return 0.5 * (beta * trim_ratio[trim_up] * up_current(gain, tap_v) / up_table_current
                  + down_current(gain, tap_v) / down_table_current);
  endfunction

  // MEMORY
  // The fit's run of the quantizer's own phase errors gives each cycle less charge in proportion to
  // the cycle before's: Q[k] = T[k] - memory (T[k] + Q[k-1]), with T the charge of this cycle as the
  // sources and the table give it. The term is linear in the charges, and it goes with the pump node's
  // motion: with the node held the run shows none (doc/pump-charge.md). The charge runs of the table
  // alternate in sign, so T already holds the part that a cycle of the opposite sign leaves.
  function automatic real sources_charge(real down_time, real up_time);
    return beta * trim_ratio[trim_up] * up_current(gain, vout) * (reset_time - up_time)
           - down_current(gain, vout) * (reset_time - down_time);
  endfunction

  // OVERLAP
  // Taken at the later edge, from the pump node there, and held until the reset; the memory's charge
  // goes with it.
  always @(posedge up) begin
    up_start = now;
    if (dn)
      overlap_current = later_edge(down_start, now);
  end

  always @(posedge dn) begin
    down_start = now;
    if (up)
      overlap_current = later_edge(now, up_start);
  end

  function automatic real later_edge(real down_time, real up_time);
    real overlap, shaped, expected, remembered;
    overlap = reset_time - now;
    if (!(overlap > 0.0) || vout <= 0.0 || vout >= vdd || !cp_en || !bias_en) begin
      last_charge = 0.0;
      return 0.0;
    end
    shaped = code_scale(vout) * departure(down_time - up_time, overlap, vout);
    expected = sources_charge(down_time, up_time) + shaped;
    remembered = -memory * (expected + last_charge);
    last_charge = expected + remembered;
    return (shaped + remembered) / overlap;
  endfunction

  assign driving = cp_en && bias_en && (up || dn);

  always_comb begin
    if (!cp_en || !bias_en)
      current = leak;
    else begin
      current = 0.0;
      if (up)
        current += beta * trim_ratio[trim_up] * up_current(gain, vout);
      if (dn)
        current -= down_current(gain, vout);
      if (up && dn)
        current += overlap_current;
    end
  end

endmodule
