// Third-order passive loop filter with its preset switches, solved exactly between events.
module loopfilter import guarsyn_model_pkg::*; (
  input  logic        tick,
  input  logic        plan,
  input  real         now,
  input  real         limit,                // next event of the reference and the PFD
  input  real         start_vctrl,          // every node at rest at this voltage at time 0
  input  real         current,              // pump current into the pump node
  input  logic        driving,              // a pump source is on
  input  logic [1:0]  preset,
  output trajectory_t trajectory,
  output real         vpump_start,          // pump node at the latest event
  output real         vctrl_start,
  output real         vctrl_before,         // vctrl at the event before
  output real         interval_area,        // integral of vctrl from that event to the latest
  output real         next_event            // pump node reaching a rail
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
    vctrl_before = start_vctrl;
    interval_area = 0.0;
    next_event = NoEvent;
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

  // ADVANCE TO THE EVENT
  // One exponential a mode gives the nodes and the integral of vctrl that the divider counts on.
  always @(posedge tick or negedge tick) begin
    real tau, decay, lost, area;
    nodes_t nodes;
    tau = now - anchor_time;
    area = trajectory.level[2] * tau + 0.5 * trajectory.slope[2] * tau * tau;
    for (int j = 0; j < 3; j++)
      nodes.v[j] = trajectory.level[j] + trajectory.slope[j] * tau;
    for (int i = 0; i < 3; i++)
      if (trajectory.rate[i] > 0.0) begin
        lost = one_minus_exp(trajectory.rate[i] * tau);
        decay = 1.0 - lost;
        for (int j = 0; j < 3; j++)
          nodes.v[j] += trajectory.coef[j][i] * decay;
        area += trajectory.coef[2][i] * lost / trajectory.rate[i];
      end else
        for (int j = 0; j < 3; j++)
          nodes.v[j] += trajectory.coef[j][i];
    anchor <= nodes;
    anchor_time <= now;
    vctrl_before <= anchor.v[2];
    interval_area <= area;
    assert (nodes.v[1] >= 0.0 && nodes.v[1] <= vdd && nodes.v[2] >= 0.0 && nodes.v[2] <= vdd)
      else $error("pump node %0.4f V or vctrl %0.4f V outside 0 to vdd at %0.6e s", nodes.v[1], nodes.v[2], now);
  end

  // RAIL
  // The pump current is held between events, so a long pulse near a rail is cut by an event of its
  // own, at which the pump's compliance takes the current to zero.
  always @(posedge plan or negedge plan) begin
    real v;
    next_event <= NoEvent;
    if (driving && limit < NoEvent) begin
      v = node_at(trajectory, 1, limit);
      if (v < 0.0)
        next_event <= node_crossing(trajectory, 1, now, limit, 0.0);
      else if (v > vdd)
        next_event <= node_crossing(trajectory, 1, now, limit, vdd);
    end
  end

endmodule
