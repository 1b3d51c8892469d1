NEVA-BIAS design review
=======================

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements
and the plan; they worked each case by calculation, without simulation (R1 to R9). The first transistor cut was then
reviewed by reading each netlist and bench and by running copies of the benches with more nodes saved (D1 to D11),
and the revised plan by calculation once more (E1 to E5). The signed-off macro was reviewed in three views (the
circuits and benches with copies of the decks at ff and ss and more nodes saved, the drawn core and its extraction,
and the model, trim code, tests and datasheet with mutations on copies), which gave G1 to G12. S1 was found by reading the plan against the
specification and then simulated on the divider's own bench. Each row gives the failing case, the fix taken into
the design, and the bench, row or test that covers it. Rows of the project's own are named as in
``signoff/neva_bias.toml``; "CI" means that ``.ci/run`` runs the bench at every corner named, and "block bench"
means a run of ``benches/blocks/blocks.toml`` outside CI, recorded in ``doc/block_benches.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 26 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff, 3.6 V and 70 C a fast phase edge was expected to open a stage by 2 Vphi - V_T (about 5.9 V) before
       any charge moves, across the diode's gate and the bulk pair's gates.
     - blocks gate_oxide
     - Slew-limited rail rises. The simulations showed that the reverse voltage is set by the stage's mean step in
       regulation, not by the edge (design notes), so no rail clamp was added.
     - CI: ``stress`` at every corner (50 ps steps at ff), row gate_oxide. The ff crossing with CLK at 1 MHz
       (block benches record, 586d2d2): worst gate 4.25 V.
   * - R2
     - The 8 MOhm string's own capacitance makes the tap lag VOUT by 0.1 to 1.5 us, so the limit cycle grows to
       several percent and its mean moves.
     - blocks loop_stability
     - A narrow string (w = 0.35 um) and a capacitive divider across it, with a loop delay budget of 150 ns.
     - CI: ``reg`` at every corner (rows loop_stability, regulates_every_corner). Block bench ``div_step`` at ss and
       ff (EN within 150 ns of a 0.1 V step at codes 0000, 1000, 1111).
   * - R3
     - In power-down nothing opened the IBIAS diode, so the bench's 2 uA kept flowing.
     - blocks power_down_current
     - PD opens the IBIAS path and parks the bias gates. The supply current is the VDD and IBIAS pin currents.
     - CI: ``pd`` at ff (row power_down_current), printing the VDD and IBIAS currents and VOUT apart, from a
       settled output. The crossing at ff, 3.0 V and 70 C (block benches record, 586d2d2) reads 0.238 uA.
   * - R4
     - A series-pair midpoint is joined only to plates, so a midpoint held at 0 V puts 5.2 to 5.4 V on one MIM.
     - blocks flyer_voltage
     - Whole-macro benches start from VDD = 0 with PD high. Pairs have their bottom plates toward the lower node.
     - CI: ``stress`` (rows flyer_voltage and midpoint_margin, each MIM of a pair over the whole run).
   * - R5
     - The faults first planned were not caught, and a pump that never reached 7.2 V voided the run.
     - blocks the faults check
     - Four new faults. A threshold never reached reports the run's stop time.
     - ``tests/test_post.py``. The layout fault runs in ``signoff/neva_core.toml`` and the three circuit faults
       in ``signoff/neva_bias.toml``, each failing its row by its figure. A pump that never forms a limit cycle
       gives the mean and peak-to-peak of VOUT over the record's last 10 us.
   * - R6
     - Keeping the nearer of the last two search codes can leave 0.5 % when a better code was measured.
     - erodes trimmed_output
     - The trim keeps the best of all codes measured and measures the result and both its neighbours.
     - ``tests/test_trim.py`` (untrimmed errors from -3.75 to +3.75 % in 0.05 % steps, readings in both orders,
       missing and garbled readings).
   * - R7
     - A 60 mV error in V_T moves start-up at ss by 10 %, and a V_T read off a DC curve misses by about 13 %.
     - erodes model_agreement
     - V_T comes from a one-stage transfer bench with the real driver and non-overlap, at each corner.
     - CI: ``model`` takes V_T at four metered stage currents from transfer copies at each corner and prints the
       model's t_7v2 at V_T +- 20 mV (at ss -2.2 and +2.9 %); row model_agreement met within 2.1 % at every
       corner. Block bench ``stage_transfer``, read by ``sizing/ladder.py``, still reads its 2 uA copy unsettled
       (listed in ``signoff/pending``).
   * - R8
     - With IBIAS open EN is set by leakage, and if it reads high the pump runs open loop to about 14 V.
     - minor
     - A bias-present detector holds EN low without bias; an open VREF is pulled low.
     - Block benches ``macro_no_bias`` and ``macro_no_vref`` at ff from a charged output: VOUT only decays.
   * - R9
     - The efficiency budget left out the load's leakage and undercounted the clock generator.
     - erodes efficiency
     - Terms added to the budget; N = 5 kept.
     - CI: ``startup`` prints the energy of the VDD and IBIAS branches beside ``eff_pct``. Block bench
       ``clk_phases`` prints the clock generator's current.
   * - S1
     - At ss after a long power-down with VOUT at 0 V, the foot clamp charged the compensation node and held the
       pump off after release (start-up about 21 us).
     - blocks startup_time
     - First fixed by an isolation switch; now by D1's fix, which returns C_bot to the string's foot.
     - CI: ``pd_release`` (row enable_after_long_power_down) and ``startup``, which holds power-down for 50 us.
   * - D1
     - At ff, 5 us of power-down from regulation and release left the compensation node at 0.11 V, EN high for
       5.5 us and VOUT at 10.61 V.
     - blocks the output window and oxide after a short power-down
     - C_bot returns to the string's foot with no switch, so both dividers share one reference and the tap is right
       at release for any VOUT.
     - CI: ``pd_pulse`` at every corner (rows power_down_pulse_peak and power_down_pulse_recovery), ``pd_release``
       (tap error at release and top tap in power-down printed), ``trim``, whose readings release from a charged
       output.
   * - D2
     - The midpoints have no DC path, so the operating point failed, and the stress check read the midpoints at one
       instant when every node was 0 V.
     - blocks flyer_voltage as benched
     - No balancing device: a balance pfet forward-biases in start-up and was removed. The midpoint's charge is that
       of power-up and its leakage splits the pair evenly (design notes). The operating point still does not
       converge, and the benches start from the power-up state instead.
     - CI: ``stress`` reads every midpoint over the whole run (row midpoint_margin, at least 1.0 V). Block bench
       ``ladder_stress`` with the midpoints started 1 V off.
   * - D3
     - At tt start-up the 1 um bulk switches lagged the stage nodes, and a p+ junction sat 0.70 V above its well.
     - erodes efficiency; reliability
     - Bulk pairs at twice the diode width (w = 8) and a 10 um rail pull-down; see E1 for the bound reached.
     - CI: ``stress`` at every corner (rows well_forward_bias and well_forward_charge).
   * - D4
     - The phase rails' edges were not as the netlist claimed, the low rail rebounded 0.37 V (0.57 V at ff) while
       the other rose, and both rails sat above 10 % together for up to 9.7 ns.
     - minor; false claims
     - The rail nfets are 10 um wide. The netlist comments give the measured edges.
     - Block bench ``clk_driver`` at the three sign-off corners: the low rail stays below 7.4 % of VDD and
       undershoots by at most 0.26 V (ladder schematic without wire loads, e0cd4b3).
   * - D5
     - In power-down the foot clamp lifts VOUT through the string toward about 0.54 VDD.
     - minor
     - None needed for the rows. The start-up bench holds VOUT at 0 V until release, which is the specification's
       power-up. The datasheet will state the power-down state of VOUT.
     - ``pd`` prints VOUT. The datasheet is not written.
   * - D6
     - At tt the phase drivers' last stage took 78 % of the start-up energy, and the 14 % stretch needs 0.76 nJ less.
     - stretch row
     - Cleaner rail non-overlap (D4). Stacked MIMs and a lower comparator bias during start-up were not tried.
     - CI: ``startup`` branch energies, on the extracted core (row efficiency_stretch, printed).
   * - D7
     - EN showed runts of 0.3 to 1.8 V, 1.5 to 10 ns long, before most bursts; nine crossed VDD/2 in 148 us.
     - erodes loop_stability
     - A Schmitt restoring stage with regenerative feedback into the first stage.
     - CI: ``reg`` counts EN runts at every corner (row enable_runts, 0). Block bench ``div_step`` at ss and ff.
   * - D8
     - ``.ic v(vout)`` was dropped because the operating point fell back to a transient one, so pd read 20 pF
       charging, and the trim readings were full start-ups.
     - pd figure not the settled current
     - A bench hold switch sets the start and lets go at a set time; each bench prints VOUT where it lets go.
     - CI: ``pd`` (refuses a window in which VOUT still moves), ``trim`` (fails on a start far from the held
       level). Block benches ``macro_no_bias`` and ``macro_no_vref`` fail on a wrong start.
   * - D9
     - Mutants of the measurement code survived, and the command benches' arithmetic had no test.
     - a figure can be wrong with every test green
     - Records that end mid-cycle, currents that differ inside and outside the window, a non-zero start; the trim,
       trip and stress arithmetic moved into ``measure/`` and ``trim/``.
     - ``tests/`` (the four mutants named in the finding were each applied once and caught).
   * - D10
     - A pump that never reached 7.2 V passed in a shorter deck, and the release time was written twice.
     - a dead pump could pass
     - The post-processing reads the release from the PD record, fails on a record shorter than release + 16 us,
       and prints no efficiency without a crossing.
     - ``tests/test_post.py`` and CI's ``startup``.
   * - D11
     - The review cited a bench that did not exist, block-bench claims had no recorded run, and CI printed the
       pending list only when every step passed.
     - false coverage claims
     - ``div_step`` built; block-bench results recorded with their run; README figures name their run; the pending
       list and the wall time printed on every exit of ``.ci/run``.
     - ``doc/block_benches.md``, ``doc/crossings.md``, ``signoff/pending``, ``.ci/run``.
   * - E1
     - The bulk pair's dead zone of one V_tp leaves only the p+ junction to lift the well on the edge where the
       stage's two nodes start equal, near 0.7 V whatever the switch width.
     - blocks the 0.4 V bound as first set
     - Three recorded attempts (wider pairs, a bootstrap to the lower node's rail, a bootstrap to PH1) left 0.53 to
       0.55 V on the first edge after release; the bootstraps also put up to 8.4 V on a MIM. The bound is 0.65 V,
       and the forward junction charge is bounded at 1 fC a half period (about 20 fC to the substrate with the
       kit's PNP gain), which is below 1e-5 of the start-up charge.
     - CI: ``stress`` (rows well_forward_bias and well_forward_charge).
   * - E2
     - The planned fault "trim mux taps reversed" cannot fail trimmed_output, because the best-of-all rule keeps
       code 1000, one step low.
     - blocks the faults check
     - The fault is aimed at trimmed_trip_error_cold. Production trim fits the rise of the output per code over all
       its readings and rejects a part that rises less than half a step per code, with the reason. A rejected part
       is still held at the code that it kept, so ``trip_mc`` prints its trimmed error and trim_rejected = 1. A
       trip outside its code's window is read again out to 8.0 V +-9 % on its side, and a run whose TAP falls below
       0.5 V is read again at 2 ns steps.
     - CI: the fault trim_taps_reversed, now aimed at trim_accepted (G9). ``tests/test_trim.py`` (reversed
       responses rejected with their reason, normal ones accepted from -3.75 to +3.75 %, readings in both orders,
       missing readings, the trip bench's second readings).
   * - E3
     - With only the two leaves listed, the core's rails and straps were in no LVS run or extraction.
     - false coverage
     - neva_core is the one drawn cell, its leaves unlisted.
     - CI: ``signoff/neva_core.toml`` (DRC, LVS, extraction, row core_loaded_output, the layout fault), and every
       macro bench simulates the extracted core.
   * - E4
     - In power-down the mux lifted TAP to about 2.4 V, and at release the comparator's gate charge read the tap
       2 % high for a string time constant.
     - erodes a margin
     - The mux output opens in power-down and TAP is parked at VREF. C_bot counts T00's own capacitance.
     - CI: ``pd_pulse`` and ``pd_release`` (tap error at release printed).
   * - E5
     - 50 ps steps on every stress corner would take CI to 90 to 105 minutes on two cores.
     - erodes CI margin
     - 50 ps steps at ff only; adaptive steps elsewhere. One recorded run at ff found the adaptive peaks 8.4 mV
       above the 50 ps ones.
     - CI's wall time, recorded in the README.
   * - G1
     - At ff in power-down the VREF pin sank 1.48 uA through the comparator's clearing stack, so the macro drew
       1.77 uA against the 1 uA row, and the switched device's channel charge kicked its drain to +5.21 V at entry
       and -0.62 V at release. The schematic stress run at ff stopped on that node.
     - fails a locked row as the user measures it
     - Three 0.42/20 nfets whose gates sit on the filtered reference, over a 0.42/0.5 switch at the VSS end: 32 to
       62 nA from the pin. Every supply figure (pd, reg, startup) counts the VDD, IBIAS and VREF pins.
     - CI: ``pd`` at ff with the VREF pin metered (row power_down_current, 0.336 uA before CI), ``stress`` (row
       reference_stack_excursion, the stack's nodes 25 to 26 mV past a rail). The schematic stress run at ff
       completed on the repaired blocks alone (b99be3c); on the merged macro it stops at the phase driver's nfet
       body node instead (8ab79a1), listed in ``signoff/pending``.
   * - G2
     - At release the mux closed while the park gate still joined TAP to VREF and before the foot fell, so TAP
       jumped to 1.99 V and the VREF pin to 1.30 V (+8 %) at ff.
     - kicks a reference that the user may share
     - Release and entry are ordered by the signals: the divider's PARK falls, the foot switch closes, and the mux
       closes once the foot is sensed low; entry runs in reverse. The mux's first level opens with the last, and the
       comparator's reference side is fed through 100 kOhm and 2 pF.
     - CI: ``pd_pulse`` and ``pd_release`` at every corner (rows reference_pin_step_pulse and
       reference_pin_step_release, at most 12 mV).
   * - G3
     - At ff the foot's step at power-down entry reached VOUT through C_top: +0.18 V from a ripple peak, 8.58 V at
       code 1111.
     - a step on the transducer bias at every power-down edge
     - The foot clamp is a 0.42/20 pfet, so the foot rises over about 2 us and its charge is lost in VOUT's decay.
     - CI: ``pd_pulse`` enters at the fall of EN and reads the peak from entry on (rows power_down_entry_rise and
       power_down_pulse_peak). The code-1111 case at ff is recorded in ``doc/block_benches.md`` (rise 29 mV, peak
       8.384 V).
   * - G4
     - The extractor counted met4 over met3 through each MIM's top plate, 854 of the core's 1,429 fF of wiring.
     - every extracted bench saw each flyer about 4 % large
     - The top plates carry met4 or met5 strips. A stacked pair's midpoint plate must be whole and still reads 123
       to 125 fF to its rail, in parallel with the lower MIM.
     - ``core_open`` before and after (README, Layout), the core's extraction in ``signoff/neva_core.toml``.
   * - G5
     - The one-row core had stage-node tracks of up to 278 um, extracted alpha_T 0.057 against 0.023 on the
       schematic, and half its area held only tracks.
     - costs efficiency and area
     - Flyer units in two rows with the rails and the stages between them, each stage beside its flyer, and the
       series pairs stacked (cap_mim_m3_2 over cap_mim_m3_1). 10,900 um2 and alpha_T 0.045 at tt; the 0.035 goal
       is missed and listed in ``signoff/pending``.
     - ``core_open`` and ``startup`` before and after (README, Layout; design notes, efficiency attempts).
   * - G6
     - The six p-tap rings reached VSS through one via1, and deleting it left LVS clean, because Magic joins every
       p-tap through the substrate.
     - the guard of wells at up to 10 V rested on one unchecked cut
     - Every guard ring is tied to a VSS bar by a via1 array, and every via has at least two cuts.
     - ``tests/test_guard_rings.py`` (klayout.db, no substrate connection), with the deliberate test bug
       ``tests/cases/stage4_ring_untied.patch``, which the test applies to a copy and must catch.
   * - G7
     - About 60 lines of the layout script drew nothing (well bootstraps and balance devices), so they were in no
       DRC or LVS run.
     - dead code
     - The dead code is deleted and each stage is placed explicitly beside its flyer.
     - CI: DRC and LVS of what is drawn (``signoff/neva_core.toml``), and the layout fault flyer_on_wrong_rail.
   * - G8
     - The datasheet's table generator put the model's efficiency and agreement under the extracted view.
     - a figure that names the wrong view
     - Views other than the model take no model figure.
     - ``tests/test_datasheet_table.py``.
   * - G9
     - The reversed-taps fault was caught only by the spread of 40 mismatch samples, although production trim
       rejected every one, and its rerun took 25 of CI's 49 minutes.
     - a fault caught by chance
     - ``trim`` and ``trip_mc`` print trim_rejected; row trim_yield holds it at 0 over the 40 samples at ss and row
       trim_accepted at every corner, and the fault is aimed at trim_accepted.
     - CI: the fault trim_taps_reversed (the output falls 38.1 mV per code and trim rejects the part at every
       corner).
   * - G10
     - The model is the half-cycle nodal model and never takes C_PMP, yet the documents said it did; dropping
       (1 + alpha_T) from the node capacitance passed every testbench check.
     - a third of the agreement budget unguarded
     - Closed-form checks at alpha_T = 0.05 and at a flat V_T of 1 V. The model's guide, the README and the
       project's rows say what the model takes. The locked model_agreement row's text still names C_PMP.
     - ``make model-test`` (the mutation fails three checks, design notes).
   * - G11
     - The trim tests had no missing neighbour reading, and the least-gain rejection survived a factor of 2.
     - tests weaker than R6 claims
     - A missing neighbour at +0.55 % (code 0101) must fail; gains of 0.3 and 0.7 are rejected and accepted.
     - ``tests/test_trim.py``.
   * - G12
     - On a fresh clone ``make typical`` stopped at once, because it did not build the layout, and it wrote its
       plot into ``doc/``.
     - the main job failed on a fresh machine
     - Every target that simulates builds the layout first; the typical plot goes to ``build/typical.png``; a
       set-up step installs Verilator and the Python packages where the machine lacks them.
     - CI: ``.ci/run`` runs ``make typical`` on a clean clone of the commit.
   * - L1
     - trip_mc keeps the code on the trip centre, production trim on the regulated mean, possibly one step lower.
     - cold trip margin overstated
     - Datasheet and README say which code the figure uses.
     - Documents only.
   * - L2
     - div_ratio_mc read TAP 200 ns after a failed operating point: the capacitive ratio, sigma 0.275 % against
       0.495 % settled.
     - a budget judged on the wrong ratio
     - Converged operating point; TAP read at 150 us.
     - CI: ``div_ratio_mc``, row divider_ratio_sigma.

The same review's minor findings are mended: the open items of the README and the datasheet follow
``signoff/pending``, the datasheet's trip centre follows its own endpoints, and the untrimmed trip error is labelled
with the conditions it was run at (ss process, 3.3 V and 27 C). On release with VOUT above its target, EN still
rises for a short pulse while the comparator's bias starts (58 ns, 0.22 us after release, in the pd_release deck at
ff of the CI run at 2e4c63d, rerun with EN recorded); VOUT does not move, and no change was made.
