// NEVA-BIAS pump model diode

package neva_pump_pkg;

  localparam int VT_POINTS = 4;
  typedef real curve_t [VT_POINTS];

  // V_T on one segment of the transfer curve, extended beyond its ends
  function automatic real vt_on(real current, int segment, curve_t currents, curve_t drops, real offset);
    real slope;
    slope = (drops[segment + 1] - drops[segment]) / (currents[segment + 1] - currents[segment]);
    return drops[segment] + offset + slope * (current - currents[segment]);
  endfunction

  // V_T at a stage current, straight between the transfer points and beyond the outer ones
  function automatic real vt_curve(real current, curve_t currents, curve_t drops, real offset);
    int segment;
    segment = 0;
    for (int k = 1; k < VT_POINTS - 1; k++)
      if (current > currents[k]) segment = k;
    return vt_on(current, segment, currents, drops, offset);
  endfunction

  // Charge that a diode moves in one transfer until its drop is V_T at the stage current q / T
  function automatic real shared_charge(real drop, real conductance, real period, curve_t currents, curve_t drops,
                                        real offset);
    real slope, intercept;
    int segment;

    // Pick the segment where the drop left over after sharing changes sign
    segment = 0;
    for (int k = 1; k < VT_POINTS - 1; k++)
      if (drop - vt_on(currents[k], k, currents, drops, offset) - currents[k] * period * conductance > 0.0)
        segment = k;

    slope = (drops[segment + 1] - drops[segment]) / (currents[segment + 1] - currents[segment]);
    intercept = vt_on(0.0, segment, currents, drops, offset);
    if (drop <= intercept) return 0.0;
    return period * (drop - intercept) / (slope + period * conductance);
  endfunction

endpackage
