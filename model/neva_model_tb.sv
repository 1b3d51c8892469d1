// NEVA-BIAS pump model testbench

module neva_model_tb
  import neva_pump_pkg::*;
#(
  parameter int STAGES = 5
) (
  input logic clk
);

  localparam real NEVER = 1.0e3;
  localparam real OPEN = 1.0e30;

  // Closed-form check: cycle counts within 3 % plus one cycle of the recursion. On the ideal ladder the nodal
  // model and eqs. 2.6 and 2.7 differ by at most 1.4 % in cycles (C_PMP is itself an approximation, within 7 %
  // for N >= 5), and counting whole cycles adds one. A factor of 2 in C_fly or C_OUT moves the count by 40 to
  // 100 %.
  localparam real CYCLE_TOLERANCE = 0.03;

  // The same count with alpha_T = 0.05, held well inside alpha_T's own 5 % of the count, so that a node capacitance
  // without its top plate fails. The flat-V_T ladder starts with its inner nodes below their profile and takes one
  // to two cycles more to 30 %, so it keeps the ideal ladder's tolerance.
  localparam real ALPHA_CYCLE_TOLERANCE = 0.02;

  // Output against eq. 2.5 on the way up, as a share of the swing; the nodal model's early cycles run up to 1 %
  // ahead, because the closed form assumes that the inner nodes already carry their steady profile
  localparam real SWING_TOLERANCE = 0.02;

  // Open-loop output with V_T and alpha_T, where both models meet exactly; 1 mV is far below the 0.7 V that a
  // factor of 2 in alpha_T moves it
  localparam real VINF_TOLERANCE_V = 1.0e-3;

  // A diode share must leave exactly V_T at the current it moved; 1 uV is rounding, a slope slip moves it by mV
  localparam real SHARE_TOLERANCE_V = 1.0e-6;

  // Ideal efficiency against eq. 2.9 with C_fly / C_L = 1 / 400, where the inner nodes hold about 0.6 % of the
  // charge; a factor of 2 anywhere in the energy count fails by 50 %
  localparam real EFFICIENCY_TOLERANCE = 0.02;

  // Bench parameters, typical values unless a plusarg sets them
  real vdd, t_half, c_fly, alpha_t, c_out, c_load, r_load;
  curve_t vt_current, vt_drop;
  curve_t vt_default_current = '{2e-6, 8e-6, 30e-6, 60e-6};
  curve_t vt_default_drop = '{0.97, 0.99, 1.05, 1.12};
  real trip_up, trip_down, delay_off, delay_on, t_wake, i_comp_on, i_comp_off, e_cycle, v_target, vt_shift;
  int  ticks, cycles, errors, strict;
  logic rst;
  int  tick;

  function automatic real plusarg(string name, real fallback);
    real value;
    if ($value$plusargs({name, "=%f"}, value)) return value;
    return fallback;
  endfunction

  initial begin
    vdd = plusarg("vdd", 3.3);
    t_half = plusarg("t_half", 50e-9);
    c_fly = plusarg("c_fly", 1.4e-12);
    alpha_t = plusarg("alpha_t", 0.04);
    c_load = plusarg("c_load", 20e-12);
    c_out = plusarg("c_out", 20.3e-12);
    r_load = plusarg("r_load", 4e6);
    for (int k = 0; k < 4; k++) begin
      vt_current[k] = plusarg($sformatf("vt_current%0d", k), vt_default_current[k]);
      vt_drop[k] = plusarg($sformatf("vt_drop%0d", k), vt_default_drop[k]);
    end
    trip_up = plusarg("trip_up", 8.04);
    trip_down = plusarg("trip_down", 8.00);
    delay_off = plusarg("delay_off", 50e-9);
    delay_on = plusarg("delay_on", 50e-9);
    t_wake = plusarg("t_wake", 0.2e-6);
    i_comp_on = plusarg("i_comp_on", 10e-6);
    i_comp_off = plusarg("i_comp_off", 10e-6);
    e_cycle = plusarg("e_cycle", 4e-12);
    v_target = plusarg("v_target", 7.2);
    vt_shift = plusarg("vt_shift", 0.02);
    ticks = int'(plusarg("ticks", 8000));
    cycles = int'(plusarg("cycles", 10));
    strict = int'(plusarg("strict", 1));
    errors = 0;
  end

  // Ideal ladder parameters
  real ideal_vdd, ideal_cload, ideal_vinf, ideal_cpmp, a_of_n;
  real small_cfly;
  real vinf_vt, vinf_alpha, vinf_exact;

  // Closed-form ladders: ideal, with alpha_T, and with a flat V_T, each pre-charged to VDD
  localparam int FORMS = 3;
  real form_alpha [0:FORMS-1];
  real form_vt [0:FORMS-1];
  real form_vinf [0:FORMS-1];
  real form_beta [0:FORMS-1];
  string form_name [0:FORMS-1] = '{"", "_alpha", "_vt"};
  initial begin
    ideal_vdd = 3.3;
    ideal_cload = 20e-12;
    a_of_n = (STAGES % 2 == 0) ? (4.0 * STAGES * STAGES + 3.0 * STAGES + 2.0) / (12.0 * (STAGES + 1))
                               : (4.0 * STAGES * STAGES - STAGES - 3.0) / (12.0 * STAGES);
    ideal_cpmp = a_of_n * 1.4e-12;
    ideal_vinf = (STAGES + 1) * ideal_vdd;
    small_cfly = ideal_cload / 400.0;
    vinf_vt = 1.0;
    vinf_alpha = 0.05;
    vinf_exact = STAGES * (ideal_vdd / (1.0 + vinf_alpha) - vinf_vt) + ideal_vdd - vinf_vt;
    form_alpha = '{0.0, vinf_alpha, 0.0};
    form_vt = '{0.0, 0.0, vinf_vt};
    for (int c = 0; c < FORMS; c++) begin
      form_vinf[c] = STAGES * (ideal_vdd / (1.0 + form_alpha[c]) - form_vt[c]) + ideal_vdd - form_vt[c];
      form_beta[c] = 1.0 / (1.0 + (1.0 + form_alpha[c]) * 1.4e-12 / (STAGES * (ideal_cload + ideal_cpmp)));
    end
  end

  // Shared outputs of the instances
  logic reached [0:7];
  real  t_reached [0:7], e_load [0:7], e_pump [0:7], e_drive [0:7], e_comp [0:7];
  real  vout_mean [0:7], ripple_pp [0:7], vout [0:7], time_now [0:7];
  int   cycle_count [0:7];
  /* verilator lint_off UNUSEDSIGNAL */
  logic enable [0:7];
  /* verilator lint_on UNUSEDSIGNAL */
  real  vt_of [0:2];
  assign vt_of[0] = 0.0;
  assign vt_of[1] = -vt_shift;
  assign vt_of[2] = vt_shift;

  // Flat V_T curves of the ideal ladders
  curve_t ideal_current = '{1e-6, 2e-6, 3e-6, 4e-6};
  curve_t no_drop = '{0.0, 0.0, 0.0, 0.0};
  curve_t fixed_drop = '{1.0, 1.0, 1.0, 1.0};

  // Bench instances at V_T, V_T - shift and V_T + shift
  for (genvar k = 0; k < 3; k++) begin : bench
    neva_pump #(.STAGES(STAGES)) model (
      .clk, .rst, .vdd, .t_half, .c_fly, .alpha_t, .c_out, .r_load, .vt_current, .vt_drop, .vt_offset(vt_of[k]),
      .v_start(0.0), .c_load, .trip_up, .trip_down, .delay_off, .delay_on, .t_wake, .i_comp_on, .i_comp_off,
      .e_cycle, .v_target, .reached(reached[k]), .t_reached(t_reached[k]), .e_load(e_load[k]),
      .e_pump(e_pump[k]), .e_drive(e_drive[k]), .e_comp(e_comp[k]), .cycles, .vout_mean(vout_mean[k]),
      .ripple_pp(ripple_pp[k]), .cycle_count(cycle_count[k]), .vout(vout[k]), .time_now(time_now[k]),
      .enable(enable[k]));
  end

  // Ideal ladder for the closed form, pre-charged to VDD
  neva_pump #(.STAGES(STAGES)) ideal (
    .clk, .rst, .vdd(ideal_vdd), .t_half(50e-9), .c_fly(1.4e-12), .alpha_t(0.0), .c_out(ideal_cload),
    .r_load(OPEN), .vt_current(ideal_current), .vt_drop(no_drop), .vt_offset(0.0), .v_start(ideal_vdd), .c_load(ideal_cload), .trip_up(NEVER),
    .trip_down(0.0), .delay_off(0.0), .delay_on(0.0), .t_wake(0.0), .i_comp_on(0.0), .i_comp_off(0.0),
    .e_cycle(0.0), .v_target(NEVER), .reached(reached[3]), .t_reached(t_reached[3]), .e_load(e_load[3]),
    .e_pump(e_pump[3]), .e_drive(e_drive[3]), .e_comp(e_comp[3]), .cycles, .vout_mean(vout_mean[3]),
    .ripple_pp(ripple_pp[3]), .cycle_count(cycle_count[3]), .vout(vout[3]), .time_now(time_now[3]),
    .enable(enable[3]));

  // Open-loop ladder with V_T and alpha_T into a small output
  neva_pump #(.STAGES(STAGES)) open_loop (
    .clk, .rst, .vdd(ideal_vdd), .t_half(50e-9), .c_fly(1.4e-12), .alpha_t(vinf_alpha), .c_out(2e-12),
    .r_load(OPEN), .vt_current(ideal_current), .vt_drop(fixed_drop), .vt_offset(0.0), .v_start(0.0), .c_load(2e-12), .trip_up(NEVER),
    .trip_down(0.0), .delay_off(0.0), .delay_on(0.0), .t_wake(0.0), .i_comp_on(0.0), .i_comp_off(0.0),
    .e_cycle(0.0), .v_target(NEVER), .reached(reached[4]), .t_reached(t_reached[4]), .e_load(e_load[4]),
    .e_pump(e_pump[4]), .e_drive(e_drive[4]), .e_comp(e_comp[4]), .cycles, .vout_mean(vout_mean[4]),
    .ripple_pp(ripple_pp[4]), .cycle_count(cycle_count[4]), .vout(vout[4]), .time_now(time_now[4]),
    .enable(enable[4]));

  // Ideal ladder with small flyers for the efficiency, to 80 % of the swing
  neva_pump #(.STAGES(STAGES)) small_flyer (
    .clk, .rst, .vdd(ideal_vdd), .t_half(50e-9), .c_fly(small_cfly), .alpha_t(0.0), .c_out(ideal_cload),
    .r_load(OPEN), .vt_current(ideal_current), .vt_drop(no_drop), .vt_offset(0.0), .v_start(ideal_vdd), .c_load(ideal_cload), .trip_up(NEVER),
    .trip_down(0.0), .delay_off(0.0), .delay_on(0.0), .t_wake(0.0), .i_comp_on(0.0), .i_comp_off(0.0),
    .e_cycle(0.0), .v_target(ideal_vdd + 0.8 * (ideal_vinf - ideal_vdd)), .reached(reached[5]),
    .t_reached(t_reached[5]), .e_load(e_load[5]), .e_pump(e_pump[5]), .e_drive(e_drive[5]),
    .e_comp(e_comp[5]), .cycles, .vout_mean(vout_mean[5]), .ripple_pp(ripple_pp[5]),
    .cycle_count(cycle_count[5]), .vout(vout[5]), .time_now(time_now[5]), .enable(enable[5]));

  // Closed-form ladders with alpha_T, and with a flat V_T, pre-charged to VDD
  neva_pump #(.STAGES(STAGES)) top_plate (
    .clk, .rst, .vdd(ideal_vdd), .t_half(50e-9), .c_fly(1.4e-12), .alpha_t(vinf_alpha), .c_out(ideal_cload),
    .r_load(OPEN), .vt_current(ideal_current), .vt_drop(no_drop), .vt_offset(0.0), .v_start(ideal_vdd),
    .c_load(ideal_cload), .trip_up(NEVER), .trip_down(0.0), .delay_off(0.0), .delay_on(0.0), .t_wake(0.0),
    .i_comp_on(0.0), .i_comp_off(0.0), .e_cycle(0.0), .v_target(NEVER), .reached(reached[6]),
    .t_reached(t_reached[6]), .e_load(e_load[6]), .e_pump(e_pump[6]), .e_drive(e_drive[6]), .e_comp(e_comp[6]),
    .cycles, .vout_mean(vout_mean[6]), .ripple_pp(ripple_pp[6]), .cycle_count(cycle_count[6]), .vout(vout[6]),
    .time_now(time_now[6]), .enable(enable[6]));

  neva_pump #(.STAGES(STAGES)) flat_drop (
    .clk, .rst, .vdd(ideal_vdd), .t_half(50e-9), .c_fly(1.4e-12), .alpha_t(0.0), .c_out(ideal_cload),
    .r_load(OPEN), .vt_current(ideal_current), .vt_drop(fixed_drop), .vt_offset(0.0), .v_start(ideal_vdd),
    .c_load(ideal_cload), .trip_up(NEVER), .trip_down(0.0), .delay_off(0.0), .delay_on(0.0), .t_wake(0.0),
    .i_comp_on(0.0), .i_comp_off(0.0), .e_cycle(0.0), .v_target(NEVER), .reached(reached[7]),
    .t_reached(t_reached[7]), .e_load(e_load[7]), .e_pump(e_pump[7]), .e_drive(e_drive[7]), .e_comp(e_comp[7]),
    .cycles, .vout_mean(vout_mean[7]), .ripple_pp(ripple_pp[7]), .cycle_count(cycle_count[7]), .vout(vout[7]),
    .time_now(time_now[7]), .enable(enable[7]));

  // Closed-form bookkeeping
  real  levels [0:3] = '{0.3, 0.5, 0.7, 0.9};
  int   transfers [0:FORMS-1];
  int   level_cycle [0:FORMS-1][0:3];
  real  form_last [0:FORMS-1];
  real  worst_swing [0:FORMS-1];
  real  form_out [0:FORMS-1];
  assign form_out[0] = vout[3];
  assign form_out[1] = vout[6];
  assign form_out[2] = vout[7];

  assign rst = (tick == 0);

  always_ff @(posedge clk) begin
    real closed, deviation, swing;
    tick <= tick + 1;
    for (int c = 0; c < FORMS; c++) begin
      if (tick == 0) begin
        transfers[c] <= 0;
        form_last[c] <= ideal_vdd;
        worst_swing[c] <= 0.0;
        for (int k = 0; k < 4; k++) level_cycle[c][k] <= 0;
      end else if (form_out[c] != form_last[c]) begin
        // Count output transfers; with no load the output moves only on them
        swing = form_vinf[c] - ideal_vdd;
        closed = form_vinf[c] - swing * form_beta[c] ** (transfers[c] + 1);
        deviation = (form_out[c] - closed) / swing;
        if (deviation < 0.0) deviation = -deviation;
        if (deviation > worst_swing[c]) worst_swing[c] <= deviation;
        for (int k = 0; k < 4; k++)
          if (level_cycle[c][k] == 0 && form_out[c] >= ideal_vdd + levels[k] * swing)
            level_cycle[c][k] <= transfers[c] + 1;
        transfers[c] <= transfers[c] + 1;
        form_last[c] <= form_out[c];
      end
    end
    if (tick == ticks) finish_run();
  end

  function automatic real magnitude(real value);
    return (value < 0.0) ? -value : value;
  endfunction

  task automatic check(string name, logic pass, string detail);
    $display("check %s: %s (%s)", name, pass ? "pass" : "FAIL", detail);
    if (!pass) errors++;
  endtask

  task automatic check_shares();
    curve_t currents = '{2e-6, 8e-6, 30e-6, 60e-6};
    curve_t drops = '{1.00, 1.05, 1.15, 1.40};
    real starts [6] = '{0.9, 1.6, 2.5, 4.0, 8.0, 14.0};
    real conductance, charge, left, expected;
    conductance = 2.0 / 1.4e-12;
    foreach (starts[k]) begin
      charge = shared_charge(starts[k], conductance, 100e-9, currents, drops, 0.0);
      left = starts[k] - charge * conductance;
      expected = (charge > 0.0) ? vt_curve(charge / 100e-9, currents, drops, 0.0) : starts[k];
      check($sformatf("diode_share_%0d", k),
            charge >= 0.0 && magnitude(left - expected) <= SHARE_TOLERANCE_V && (k > 0 || charge == 0.0),
            $sformatf("%.2f V moves %.4g pC at %.2f uA and leaves %.6f V, curve %.6f V", starts[k], 1e12 * charge,
                      1e6 * charge / 100e-9, left, expected));
    end
  endtask

  task automatic finish_run();
    real expected, tolerance, ideal_eff, model_eff;
    string label [0:2] = '{"", "_vt_low", "_vt_high"};

    // Hold the model to the closed form
    for (int c = 0; c < FORMS; c++) begin
      tolerance = (c == 1) ? ALPHA_CYCLE_TOLERANCE : CYCLE_TOLERANCE;
      for (int k = 0; k < 4; k++) begin
        expected = $ln(1.0 - levels[k]) / $ln(form_beta[c]);
        check($sformatf("closed_form%s_cycles_%0d", form_name[c], $rtoi(100 * levels[k] + 0.5)),
              level_cycle[c][k] > 0 && magnitude(level_cycle[c][k] - expected) <= tolerance * expected + 1.0,
              $sformatf("model %0d, eq. 2.6 %.2f", level_cycle[c][k], expected));
      end
      check($sformatf("closed_form%s_output", form_name[c]), worst_swing[c] <= SWING_TOLERANCE,
            $sformatf("worst %.4f of the swing over %0d cycles", worst_swing[c], transfers[c]));
    end
    check("open_loop_output", magnitude(vout[4] - vinf_exact) <= VINF_TOLERANCE_V,
          $sformatf("model %.4f V, eq. 2.5 %.4f V", vout[4], vinf_exact));
    ideal_eff = (e_load[5] > 0.0) ? e_load[5] / e_pump[5] : 0.0;
    model_eff = (ideal_vdd + 0.8 * (ideal_vinf - ideal_vdd) + ideal_vdd) / (2.0 * (STAGES + 1) * ideal_vdd);
    check("ideal_efficiency", reached[5] && magnitude(ideal_eff / model_eff - 1.0) <= EFFICIENCY_TOLERANCE,
          $sformatf("model %.4f, eq. 2.9 %.4f", ideal_eff, model_eff));

    // Hold the diode share to its own curve, on every segment and below conduction
    check_shares();

    // Print the bench figures
    for (int k = 0; k < 3; k++)
      if (reached[k]) $display("t_7v2%s_us = %.6g", label[k], 1e6 * t_reached[k]);
      else $display("t_7v2%s_us = %.6g", label[k], 1e6 * time_now[k]);
    $display("vt_shift_v = %.6g", vt_shift);
    if (reached[0]) begin
      $display("eff_pct = %.6g", 100.0 * e_load[0] / (e_pump[0] + e_drive[0] + e_comp[0]));
      $display("e_load_nj = %.6g", 1e9 * e_load[0]);
      $display("e_pump_nj = %.6g", 1e9 * e_pump[0]);
      $display("e_drive_nj = %.6g", 1e9 * e_drive[0]);
      $display("e_comp_nj = %.6g", 1e9 * e_comp[0]);
      $display("supply_energy_nj = %.6g", 1e9 * (e_pump[0] + e_drive[0] + e_comp[0]));
    end
    $display("reached = %0d", reached[0]);
    if (cycle_count[0] > cycles) begin
      $display("vout_mean_v = %.6g", vout_mean[0]);
      $display("ripple_pp_pct = %.6g", 100.0 * ripple_pp[0] / 8.0);
      $display("limit_cycles = %0d", cycle_count[0]);
    end else begin
      $display("model: %0d limit cycles, %0d needed", cycle_count[0], cycles + 1);
      if (strict != 0) errors++;
    end
    if (!reached[0]) begin
      $display("model: the output stays below %.3g V", v_target);
      if (strict != 0) errors++;
    end

    if (errors > 0) $fatal(1, "model: %0d checks failed", errors);
    $display("model: every check passed");
    $finish;
  endtask

endmodule
