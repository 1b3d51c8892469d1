NEVA-BIAS design review
=======================

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements
and the plan. Each finding below is a failing case worked by hand, the fix taken into the design, and the bench or
test in this project that covers it. The second-review case (S1) was found later by reading the plan and the
specification, and was then simulated on the divider's own bench.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff, 3.6 V and 70 C a fast phase edge opens a stage by 2 Vphi - V_T (about 5.9 V) before any charge
       moves, across the diode's gate and the bulk pair's gates. The first edge of a burst after idle and the first
       edge after power-down release are worst.
     - blocks gate_oxide
     - Slew-limited clock drivers (10 to 20 ns edges at ff) so charge moves during the edge. A rail clamp for the
       drivers stays in reserve.
     - ``stress`` bench at every corner with 50 ps steps, a code drop that idles the pump for several
       microseconds, the burst after it, and power-down entry; ``stage_transfer`` prints the peak reverse voltage
       of one stage. The simulations showed that the reverse voltage is set by the stage's mean step, not by the
       edge (see the design notes). The regulated macro reads 4.33 V at ff.
   * - R2
     - The 8 MOhm string's own capacitance makes the tap lag VOUT by 0.1 to 1.5 us, so the limit cycle grows to
       several percent and its mean moves.
     - blocks loop_stability
     - A narrow string (w = 0.35 um) and a capacitive divider across it (C_top : C_bot = R_bot : R_top), with a
       loop delay budget of 150 ns.
     - ``div_step`` block bench (0.1 V steps at codes 0000, 1000 and 1111, EN within 150 ns) at ss and ff;
       ``reg`` over 10 whole limit cycles at every corner.
   * - R3
     - In power-down nothing opened the IBIAS diode, so the bench's 2 uA kept flowing (about 2.3 uA against 1 uA),
       and a reading from a charged output was negative for about 100 us.
     - blocks power_down_current
     - PD opens the IBIAS path and parks the bias gates. The supply current is the VDD and IBIAS pin currents
       together in every bench. The ``pd`` bench starts from the output that power-down settles at.
     - ``pd`` bench, printing the VDD and IBIAS currents and VOUT apart.
   * - R4
     - The midpoint of a series MIM pair is joined only to plates, so its charge is whatever the operating point
       gives it. A midpoint held at 0 V puts 5.2 to 5.4 V on one MIM of the top pair.
     - blocks flyer_voltage
     - Whole-macro benches start from VDD = 0 with PD high and a 1 us supply ramp. PD holds both phases low. Pairs
       have their bottom plates toward the lower node.
     - ``stress`` bench prints the largest voltage on any single MIM and each midpoint's error against the mean of
       its ends at release (``midpoint_err_max_v``).
   * - R5
     - The faults first planned were not caught (phase overlap, reversed bit decode, a schematic flyer slip), and a
       pump that never reached 7.2 V voided the run instead of failing it.
     - blocks the faults check
     - Four new faults (comparator bias 1 : 10, trim taps reversed, a flyer on the wrong rail in the layout
       script, clock-gate EN polarity). A threshold never reached reports the run's stop time.
     - ``tests/test_post.py`` (stop time reported). The faults are not built yet and stand in the pending list.
   * - R6
     - Keeping the nearer of the last two search codes can leave 0.5 % when a better code was measured (-2.2 %
       keeps 1011 at -0.45 % over 1100 at +0.05 %).
     - erodes trimmed_output
     - The trim keeps the best of all codes measured and measures the result and both its neighbours.
     - ``tests/test_trim.py``: untrimmed errors from -3.75 to +3.75 % in 0.05 % steps, the -2.2 % case, readings in
       both orders, and missing or garbled readings.
   * - R7
     - At ss, 3.0 V and -10 C a 60 mV error in V_T moves start-up by 10 %, and a V_T read off a DC curve misses by
       about 13 %.
     - erodes model_agreement
     - V_T comes from a one-stage transfer bench with the real driver and non-overlap, at each corner.
     - ``stage_transfer`` block bench. The model that prints t_7v2 at V_T +- 20 mV is not built yet.
   * - R8
     - With IBIAS open the comparator has no bias and EN is set by leakage. If it reads high the pump runs open loop
       to about 14 V.
     - minor
     - A bias-present detector holds EN low without bias.
     - ``macro_no_bias`` and ``macro_no_vref`` block benches at ff: VOUT must only decay.
   * - R9
     - The efficiency budget left out the load's leakage and undercounted the clock generator. With N = 6 the
       efficiency is 10.0 to 10.2 %.
     - erodes efficiency
     - Terms added to the budget. N = 6 only with a lower comparator current during start-up.
     - ``startup`` bench prints the energy of the VDD and IBIAS branches beside ``eff_pct``; ``clk_phases`` prints
       the clock generator's current at 10 MHz.
   * - S1
     - At ss and 3.0 V after a long power-down with VOUT at 0 V, the foot clamp charges the compensation node to
       about 2.55 V. After release the tap decays with a 6.8 us time constant and holds the pump off, so start-up
       takes about 21 us against 15 us. A bench that releases PD 2 us after the supply ramp hides it.
     - blocks startup_time
     - The compensation node is disconnected from the string and held at VSS in power-down, and reconnected at
       release.
     - ``pd_release`` bench (50 us of power-down, then release and an output ramp; the project's own row enable_after_long_power_down, EN within 1 us) and the ``startup``
       bench, which now holds power-down for 50 us before release.
