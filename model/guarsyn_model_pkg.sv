// Shared types and closed-form math of the real-number models.
package guarsyn_model_pkg;

  localparam real NoEvent = 1.0e300;
  localparam int MaxKnees = 24;
  localparam int ChargePoints = 19;           // phase errors of the pump's charge table
  localparam int ChargeTaps = 3;
  localparam int OuterPoints = 8;            // pump's DC sweep beyond the usable vctrl
  localparam int GainCodes = 16;             // pump gain codes, (4 + code) x 10 uA

  import "DPI-C" function real param_real(input string name, input int index);

  // FILTER TRAJECTORY
  // Node voltages (c1_top, pump node, vctrl) over time for a constant pump current:
  // x[j](t) = level[j] + slope[j] (t - t0) + sum over modes of coef[j][i] exp(-rate[i] (t - t0)).
  typedef struct {
    real t0;
    real rate [3];
    real level [3];
    real slope [3];
    real coef [3][3];
  } trajectory_t;

  typedef struct {
    real v [3];
  } nodes_t;

  // Modal basis of the network: z = forward x, x = back z, each z[i] decays at rate[i].
  typedef struct {
    real rate [3];
    real forward [3][3];
    real back [3][3];
  } modes_t;

  // Piecewise-linear rate over vctrl: segment s lies between knee[s-1] and knee[s].
  typedef struct {
    int  knees;
    real knee [MaxKnees];
    real intercept [MaxKnees + 1];
    real slope [MaxKnees + 1];
    real scale [MaxKnees + 1];
  } curve_t;

  function automatic real param_scalar(string name);
    return param_real(name, 0);
  endfunction

  // 1 - exp(-x) without cancellation for small x
  function automatic real one_minus_exp(real x);
    if (x < 1.0e-5)
      return x * (1.0 - x * (0.5 - x / 6.0));
    return 1.0 - $exp(-x);
  endfunction

  function automatic real interpolate(real x, real points [9], real values [9]);
    int k;
    if (x <= points[0])
      return values[0];
    if (x >= points[8])
      return values[8];
    k = 0;
    while (x > points[k + 1])
      k++;
    return values[k] + (values[k + 1] - values[k]) * (x - points[k]) / (points[k + 1] - points[k]);
  endfunction

  // SYMMETRIC EIGENSOLVER
  // Cyclic Jacobi rotations; vectors holds the eigenvectors in its columns.
  function automatic void symmetric_eigen(input real matrix [3][3], output real values [3],
                                          output real vectors [3][3]);
    /* verilator no_inline_task */
    real a [3][3];
    real v [3][3];
    real theta, t, c, s, apk, aqk, akp, akq, off, scale;
    int p, q;
    a = matrix;
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++)
        v[i][j] = (i == j) ? 1.0 : 0.0;
    scale = 0.0;
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++)
        scale += a[i][j] * a[i][j];
    for (int sweep = 0; sweep < 60; sweep++) begin
      off = a[0][1] * a[0][1] + a[0][2] * a[0][2] + a[1][2] * a[1][2];
      if (off <= 1.0e-32 * scale)
        break;
      for (int pair = 0; pair < 3; pair++) begin
        p = (pair == 2) ? 1 : 0;
        q = (pair == 0) ? 1 : 2;
        if (a[p][q] == 0.0)
          continue;
        theta = (a[q][q] - a[p][p]) / (2.0 * a[p][q]);
        t = ((theta >= 0.0) ? 1.0 : -1.0) / ((theta >= 0.0 ? theta : -theta) + $sqrt(theta * theta + 1.0));
        c = 1.0 / $sqrt(t * t + 1.0);
        s = t * c;
        for (int k = 0; k < 3; k++) begin
          akp = a[k][p];
          akq = a[k][q];
          a[k][p] = c * akp - s * akq;
          a[k][q] = s * akp + c * akq;
        end
        for (int k = 0; k < 3; k++) begin
          apk = a[p][k];
          aqk = a[q][k];
          a[p][k] = c * apk - s * aqk;
          a[q][k] = s * apk + c * aqk;
        end
        for (int k = 0; k < 3; k++) begin
          akp = v[k][p];
          akq = v[k][q];
          v[k][p] = c * akp - s * akq;
          v[k][q] = s * akp + c * akq;
        end
      end
    end
    for (int i = 0; i < 3; i++)
      values[i] = a[i][i];
    vectors = v;
  endfunction

  // Modes of C dx/dt = -G x + w, found on the symmetric form C^-1/2 G C^-1/2.
  function automatic modes_t network_modes(real conductance [3][3], real capacitance [3]);
    /* verilator no_inline_task */
    modes_t modes;
    real symmetric [3][3];
    real values [3];
    real vectors [3][3];
    real largest;
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++)
        symmetric[i][j] = conductance[i][j] / $sqrt(capacitance[i] * capacitance[j]);
    symmetric_eigen(symmetric, values, vectors);
    largest = 0.0;
    for (int i = 0; i < 3; i++)
      if (values[i] > largest)
        largest = values[i];
    for (int i = 0; i < 3; i++) begin
      // The charge mode of the released network is exactly zero; rounding leaves it near 1e-16.
      modes.rate[i] = (values[i] < 1.0e-9 * largest) ? 0.0 : values[i];
      for (int j = 0; j < 3; j++) begin
        modes.forward[i][j] = vectors[j][i] * $sqrt(capacitance[j]);
        modes.back[j][i] = vectors[j][i] / $sqrt(capacitance[j]);
      end
    end
    return modes;
  endfunction

  // TRAJECTORY FROM AN ANCHOR
  function automatic trajectory_t trajectory_from(modes_t modes, nodes_t start, real t0, real inflow [3]);
    /* verilator no_inline_task */
    trajectory_t path;
    real z0, drive, settled, ramp, decay;
    path.t0 = t0;
    for (int j = 0; j < 3; j++) begin
      path.level[j] = 0.0;
      path.slope[j] = 0.0;
    end
    for (int i = 0; i < 3; i++) begin
      z0 = 0.0;
      drive = 0.0;
      for (int j = 0; j < 3; j++) begin
        z0 += modes.forward[i][j] * start.v[j];
        drive += modes.back[j][i] * inflow[j];
      end
      path.rate[i] = modes.rate[i];
      if (modes.rate[i] > 0.0) begin
        settled = drive / modes.rate[i];
        ramp = 0.0;
        decay = z0 - settled;
      end else begin
        settled = z0;
        ramp = drive;
        decay = 0.0;
      end
      for (int j = 0; j < 3; j++) begin
        path.level[j] += modes.back[j][i] * settled;
        path.slope[j] += modes.back[j][i] * ramp;
        path.coef[j][i] = modes.back[j][i] * decay;
      end
    end
    return path;
  endfunction

  function automatic nodes_t nodes_at(const ref trajectory_t path, input real t);
    nodes_t nodes;
    real tau;
    real decay [3];
    tau = t - path.t0;
    for (int i = 0; i < 3; i++)
      decay[i] = (path.rate[i] > 0.0) ? $exp(-path.rate[i] * tau) : 1.0;
    for (int j = 0; j < 3; j++) begin
      nodes.v[j] = path.level[j] + path.slope[j] * tau;
      for (int i = 0; i < 3; i++)
        nodes.v[j] += path.coef[j][i] * decay[i];
    end
    return nodes;
  endfunction

  function automatic real vctrl_at(const ref trajectory_t path, input real t);
    real tau, v;
    tau = t - path.t0;
    v = path.level[2] + path.slope[2] * tau;
    for (int i = 0; i < 3; i++)
      if (path.rate[i] > 0.0)
        v += path.coef[2][i] * $exp(-path.rate[i] * tau);
    return v;
  endfunction

  function automatic real vctrl_slope_at(const ref trajectory_t path, input real t);
    real tau, d;
    tau = t - path.t0;
    d = path.slope[2];
    for (int i = 0; i < 3; i++)
      if (path.rate[i] > 0.0)
        d -= path.rate[i] * path.coef[2][i] * $exp(-path.rate[i] * tau);
    return d;
  endfunction

  function automatic real node_at(const ref trajectory_t path, input int node, input real t);
    real tau, v;
    tau = t - path.t0;
    v = path.level[node] + path.slope[node] * tau;
    for (int i = 0; i < 3; i++)
      if (path.rate[i] > 0.0)
        v += path.coef[node][i] * $exp(-path.rate[i] * tau);
    return v;
  endfunction

  // Last time in [lo, hi] before one node crosses level, by bisection; lo must lie on the near side.
  function automatic real node_crossing(const ref trajectory_t path, input int node, input real lo, input real hi,
                                        input real level);
    /* verilator no_inline_task */
    real middle;
    logic below;
    below = node_at(path, node, lo) < level;
    for (int iteration = 0; iteration < 200; iteration++) begin
      middle = 0.5 * (lo + hi);
      if (middle <= lo || middle >= hi || hi - lo <= 1.0e-18)
        break;
      if ((node_at(path, node, middle) < level) == below)
        lo = middle;
      else
        hi = middle;
    end
    return lo;
  endfunction

  // Integral of vctrl from ta to tb
  function automatic real vctrl_integral(const ref trajectory_t path, input real ta, input real tb);
    real tau_a, tau_b, total, decay_a;
    tau_a = ta - path.t0;
    tau_b = tb - path.t0;
    total = path.level[2] * (tb - ta) + 0.5 * path.slope[2] * (tau_b * tau_b - tau_a * tau_a);
    for (int i = 0; i < 3; i++)
      if (path.rate[i] > 0.0) begin
        decay_a = (tau_a == 0.0) ? 1.0 : $exp(-path.rate[i] * tau_a);
        total += path.coef[2][i] * decay_a * one_minus_exp(path.rate[i] * (tb - ta)) / path.rate[i];
      end
    return total;
  endfunction

  // vctrl at tb and its integral from the trajectory's own start, sharing the exponentials
  function automatic void vctrl_and_integral(const ref trajectory_t path, input real tb, output real v,
                                             output real area);
    real tau, decay, lost;
    tau = tb - path.t0;
    v = path.level[2] + path.slope[2] * tau;
    area = path.level[2] * tau + 0.5 * path.slope[2] * tau * tau;
    for (int i = 0; i < 3; i++)
      if (path.rate[i] > 0.0) begin
        lost = one_minus_exp(path.rate[i] * tau);
        decay = 1.0 - lost;
        v += path.coef[2][i] * decay;
        area += path.coef[2][i] * lost / path.rate[i];
      end
  endfunction

  // RATE CURVE
  function automatic int segment_of(const ref curve_t curve, input real v);
    int s;
    s = 0;
    while (s < curve.knees && v >= curve.knee[s])
      s++;
    return s;
  endfunction

  function automatic real rate_on(const ref curve_t curve, input int s, input real v);
    return curve.scale[s] * (curve.intercept[s] + curve.slope[s] * v);
  endfunction

  function automatic real rate_at(const ref curve_t curve, input real v);
    return rate_on(curve, segment_of(curve, v), v);
  endfunction

  // First time in [lo, hi] at which vctrl crosses level, for ends on either side of it.
  function automatic real crossing(const ref trajectory_t path, input real lo, input real hi, input real level);
    /* verilator no_inline_task */
    real g_lo, g, t, d, next;
    g_lo = vctrl_at(path, lo) - level;
    t = 0.5 * (lo + hi);
    for (int iteration = 0; iteration < 200; iteration++) begin
      g = vctrl_at(path, t) - level;
      if ((g < 0.0) == (g_lo < 0.0)) begin
        lo = t;
        g_lo = g;
      end else
        hi = t;
      if (hi - lo <= 1.0e-18)
        break;
      d = vctrl_slope_at(path, t);
      next = (d != 0.0) ? t - g / d : lo;
      if (next <= lo || next >= hi)
        next = 0.5 * (lo + hi);
      t = next;
    end
    return 0.5 * (lo + hi);
  endfunction

  // Counted cycles from ta to tb along the trajectory, split where vctrl crosses a segment knee.
  function automatic real count_between(const ref curve_t curve, const ref trajectory_t path, input real ta,
                                        input real tb);
    /* verilator no_inline_task */
    real total, t, tc, v_b, area;
    int s, target;
    if (tb <= ta)
      return 0.0;
    if (ta == path.t0) begin
      vctrl_and_integral(path, tb, v_b, area);
      s = segment_of(curve, path.level[2] + path.coef[2][0] + path.coef[2][1] + path.coef[2][2]);
      target = segment_of(curve, v_b);
      if (s == target)
        return curve.scale[s] * (curve.intercept[s] * (tb - ta) + curve.slope[s] * area);
    end else begin
      s = segment_of(curve, vctrl_at(path, ta));
      target = segment_of(curve, vctrl_at(path, tb));
    end
    total = 0.0;
    t = ta;
    while (s != target) begin
      tc = crossing(path, t, tb, (target > s) ? curve.knee[s] : curve.knee[s - 1]);
      total += curve.scale[s] * (curve.intercept[s] * (tc - t) + curve.slope[s] * vctrl_integral(path, t, tc));
      t = tc;
      s = (target > s) ? s + 1 : s - 1;
    end
    total += curve.scale[s] * (curve.intercept[s] * (tb - t) + curve.slope[s] * vctrl_integral(path, t, tb));
    return total;
  endfunction

  // Count from the trajectory's start to tb and the rate at tb, sharing the exponentials when vctrl
  // stays on one segment.
  function automatic real count_and_rate(const ref curve_t curve, const ref trajectory_t path, input real tb,
                                         output real rate);
    real v, area;
    int s;
    vctrl_and_integral(path, tb, v, area);
    s = segment_of(curve, v);
    rate = rate_on(curve, s, v);
    if (s == segment_of(curve, path.level[2] + path.coef[2][0] + path.coef[2][1] + path.coef[2][2]))
      return curve.scale[s] * (curve.intercept[s] * (tb - path.t0) + curve.slope[s] * area);
    return count_between(curve, path, path.t0, tb);
  endfunction

  // Time at which count_between reaches cycles, or NoEvent when that lies beyond limit.
  function automatic real count_reached(const ref curve_t curve, const ref trajectory_t path, input real ta,
                                        input real cycles, input real limit);
    /* verilator no_inline_task */
    real total, lo, hi, t, g, r, next;
    if (cycles <= 0.0)
      return ta;
    if (ta != path.t0)
      return count_reached_from(curve, path, ta, cycles, limit);
    total = count_and_rate(curve, path, limit, r);
    if (total < cycles)
      return NoEvent;
    lo = ta;
    hi = limit;
    t = ta + (limit - ta) * cycles / total;
    // The end is judged in cycles, because an absolute time of milliseconds has a last place near
    // 1e-19 s, and a time tolerance below that was never met.
    for (int iteration = 0; iteration < 100; iteration++) begin
      g = count_and_rate(curve, path, t, r) - cycles;
      if (g < 1.0e-9 && g > -1.0e-9)
        return t;
      if (g > 0.0)
        hi = t;
      else
        lo = t;
      next = (r > 0.0) ? t - g / r : 0.5 * (lo + hi);
      if (next <= lo || next >= hi)
        next = 0.5 * (lo + hi);
      if (next == t)
        return next;
      t = next;
    end
    return t;
  endfunction

  // The same from a start other than the trajectory's own
  function automatic real count_reached_from(const ref curve_t curve, const ref trajectory_t path, input real ta,
                                             input real cycles, input real limit);
    /* verilator no_inline_task */
    real total, lo, hi, t, g, r, next;
    total = count_between(curve, path, ta, limit);
    if (total < cycles)
      return NoEvent;
    lo = ta;
    hi = limit;
    t = ta + (limit - ta) * cycles / total;
    for (int iteration = 0; iteration < 100; iteration++) begin
      g = count_between(curve, path, ta, t) - cycles;
      if (g < 1.0e-9 && g > -1.0e-9)
        return t;
      if (g > 0.0)
        hi = t;
      else
        lo = t;
      r = rate_at(curve, vctrl_at(path, t));
      next = (r > 0.0) ? t - g / r : 0.5 * (lo + hi);
      if (next <= lo || next >= hi)
        next = 0.5 * (lo + hi);
      if (next == t)
        return next;
      t = next;
    end
    return t;
  endfunction

endpackage
