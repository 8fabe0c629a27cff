// Third-order passive loop filter with its preset switches, solved exactly between events.
module loopfilter import guarsyn_model_pkg::*; (
  input  logic        tick,
  input  real         now,
  input  real         start_vctrl,          // every node at rest at this voltage at time 0
  input  real         current,              // pump current into the pump node
  input  logic [1:0]  preset,
  output trajectory_t trajectory,
  output real         vpump_start,          // pump node at the latest event
  output real         vctrl_start
);

  real vdd;
  real vset [4];
  real r1, c1, c2, r3, c3, preset_conductance;
  modes_t released, preset_modes;
  nodes_t anchor;
  real anchor_time;

  function automatic modes_t modes_for(real tap_conductance);
    real conductance [3][3];
    real capacitance [3];
    capacitance = '{c1, c2, c3};
    conductance = '{'{1.0 / r1, -1.0 / r1, 0.0},
                    '{-1.0 / r1, 1.0 / r1 + 1.0 / r3 + tap_conductance, -1.0 / r3},
                    '{0.0, -1.0 / r3, 1.0 / r3 + tap_conductance}};
    return network_modes(conductance, capacitance);
  endfunction

  initial begin
    vdd = param_scalar("vdd");
    r1 = param_scalar("filter_r1_ohm");
    c1 = param_scalar("filter_c1_f");
    c2 = param_scalar("filter_c2_f");
    r3 = param_scalar("filter_r3_ohm");
    c3 = param_scalar("filter_c3_f");
    preset_conductance = 1.0 / param_scalar("preset_resistance_ohm");
    // Each tap is set alone because the simulator (5.046) drops function calls inside an
    // assignment pattern.
    vset[0] = 0.0;
    vset[1] = param_scalar("vset_lo_v");
    vset[2] = param_scalar("vset_mid_v");
    vset[3] = param_scalar("vset_hi_v");
    released = modes_for(0.0);
    preset_modes = modes_for(preset_conductance);
    anchor.v = '{start_vctrl, start_vctrl, start_vctrl};
    anchor_time = 0.0;
  end

  // CONSTANT INPUTS FROM THE LATEST EVENT
  // Each preset switch ties the pump node and vctrl to the tap through its own resistance.
  always_comb begin
    real inflow [3];
    real tap;
    tap = (preset != 2'd0) ? preset_conductance * vset[preset] : 0.0;
    inflow = '{0.0, current + tap, tap};
    trajectory = trajectory_from((preset != 2'd0) ? preset_modes : released, anchor, anchor_time, inflow);
  end

  assign vpump_start = anchor.v[1];
  assign vctrl_start = anchor.v[2];
  always @(posedge tick or negedge tick) begin
    nodes_t nodes;
    nodes = nodes_at(trajectory, now);
    anchor <= nodes;
    anchor_time <= now;
    assert (nodes.v[1] >= 0.0 && nodes.v[1] <= vdd && nodes.v[2] >= 0.0 && nodes.v[2] <= vdd)
      else $error("pump node %0.4f V or vctrl %0.4f V outside 0 to vdd at %0.6e s", nodes.v[1], nodes.v[2], now);
  end

endmodule
