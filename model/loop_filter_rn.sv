// Third-order passive loop filter
`timescale 1ns/1fs

module loop_filter_rn (
  input  real  current,
  input  logic current_event,
  input  logic preset,
  input  logic sample,
  output real  vtune,
  output real  cp
);
  import model_params::*;

  // State: C1 node, pump output (C2) and vtune (C3)
  real x[3];
  real a[3][3], b[3];
  real p0[3][3], p1[3][3], p2[3][3];
  real lambda1, lambda2;
  real held_current, held_request, last_time;
  localparam real MAX_STEP = 0.25e-9;
  logic held_preset;

  function automatic void product(input real left[3][3], input real right[3][3], output real result[3][3]);
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) begin
        result[i][j] = 0.0;
        for (int k = 0; k < 3; k++) result[i][j] += left[i][k] * right[k][j];
      end
  endfunction

  function automatic void shifted(input real matrix[3][3], input real lambda, output real result[3][3]);
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) result[i][j] = matrix[i][j] - ((i == j) ? lambda : 0.0);
  endfunction

  // Spectral projectors of the state matrix
  // The matrix has one zero eigenvalue (the integrator) and two real negative ones, so each interval between
  // events is solved exactly as a sum of three modes.
  task automatic setup();
    real g1, g3, trace_sum, minors, root;
    real s1[3][3], s2[3][3], m[3][3];
    g1 = 1.0 / filter_r1;
    g3 = 1.0 / filter_r3;
    a = '{'{-g1 / filter_c1, g1 / filter_c1, 0.0},
          '{g1 / filter_c2, -(g1 + g3) / filter_c2, g3 / filter_c2},
          '{0.0, g3 / filter_c3, -g3 / filter_c3}};
    b = '{0.0, 1.0 / filter_c2, 0.0};
    trace_sum = -(a[0][0] + a[1][1] + a[2][2]);
    minors = (a[0][0] * a[1][1] - a[0][1] * a[1][0]) + (a[0][0] * a[2][2] - a[0][2] * a[2][0])
           + (a[1][1] * a[2][2] - a[1][2] * a[2][1]);
    root = $sqrt(trace_sum * trace_sum - 4.0 * minors);
    lambda1 = (-trace_sum + root) / 2.0;
    lambda2 = (-trace_sum - root) / 2.0;
    shifted(a, lambda1, s1);
    shifted(a, lambda2, s2);
    product(s1, s2, m);
    foreach (m[i, j]) p0[i][j] = m[i][j] / (lambda1 * lambda2);
    product(a, s2, m);
    foreach (m[i, j]) p1[i][j] = m[i][j] / (lambda1 * (lambda1 - lambda2));
    product(a, s1, m);
    foreach (m[i, j]) p2[i][j] = m[i][j] / (lambda2 * (lambda2 - lambda1));
  endtask

  // Advance the state to the present time with the current held since the last event
  // A long interval with the pump on is solved in short pieces, with the headroom checked after each piece as at an
  // oscillator edge. Such an interval only comes while the oscillator is stopped, when no edge arrives to check it.
  task automatic advance();
    real dt;
    dt = now() - last_time;
    last_time = now();
    if (dt <= 0.0) return;
    while (held_request != 0.0 && !held_preset && dt > MAX_STEP) begin
      step_interval(MAX_STEP);
      dt -= MAX_STEP;
      held_current = deliverable(held_request);
    end
    step_interval(dt);
  endtask

  // Solve one interval exactly
  task automatic step_interval(input real dt);
    real e1, e2, y0[3], y1[3], y2[3];
    if (held_preset) begin
      x[0] = vdd / 2.0;
      x[1] = vdd / 2.0;
      x[2] = vdd / 2.0 + (x[2] - vdd / 2.0) * $exp(-dt / (filter_r3 * filter_c3));
      return;
    end
    e1 = $exp(lambda1 * dt);
    e2 = $exp(lambda2 * dt);
    for (int i = 0; i < 3; i++) begin
      y0[i] = x[i] + b[i] * held_current * dt;
      y1[i] = e1 * x[i] + (e1 - 1.0) / lambda1 * b[i] * held_current;
      y2[i] = e2 * x[i] + (e2 - 1.0) / lambda2 * b[i] * held_current;
    end
    for (int i = 0; i < 3; i++) begin
      x[i] = 0.0;
      for (int j = 0; j < 3; j++) x[i] += p0[i][j] * y0[j] + p1[i][j] * y1[j] + p2[i][j] * y2[j];
    end

    // Pump out of headroom
    // The pump stops at a rail, which only a start-up pulse reaches. It is checked at every oscillator edge and
    // after every piece of a long interval, so the pump output can overshoot a rail by at most MAX_STEP of current.
    if (x[1] < 0.0 || x[1] > vdd) begin
      x[1] = (x[1] < 0.0) ? 0.0 : vdd;
      held_current = 0.0;
    end

    // Hold C1 and vtune inside the rails too
    // They are fed only from the pump output through R1 and R3, so an overshoot of it must not carry over to them.
    for (int i = 0; i < 3; i += 2)
      if (x[i] < 0.0 || x[i] > vdd) x[i] = (x[i] < 0.0) ? 0.0 : vdd;
  endtask

  // Pump current that the output's headroom allows
  function automatic real deliverable(input real requested);
    if ((x[1] <= 0.0 && requested < 0.0) || (x[1] >= vdd && requested > 0.0)) return 0.0;
    return requested;
  endfunction

  initial begin
    wait (loaded);
    setup();
    x = '{vdd / 2.0, vdd / 2.0, vdd / 2.0};
    held_current = 0.0;
    held_request = 0.0;
    held_preset = 1'b1;
    last_time = now();
    vtune = x[2];
    cp = x[1];
  end

  // Solve up to every event and every oscillator edge, then take the new inputs
  always @(current_event or preset or sample) begin
    if (loaded) begin
      advance();
      held_request = current;
      held_current = deliverable(current);
      held_preset = preset;
      if (preset) begin
        x[0] = vdd / 2.0;
        x[1] = vdd / 2.0;
      end
      vtune = x[2];
      cp = x[1];
    end
  end

  // Tuning voltage inside the rails
  always @(vtune)
    assert (vtune >= 0.0 && vtune <= vdd)
    else $fatal(1, "loop_filter_rn: vtune %.4f V outside the rails at %0t", vtune, $realtime);

endmodule
