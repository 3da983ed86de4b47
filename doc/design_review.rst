Design review
=============

The findings below come from two reviews of the plan, made by reading it against the specification and working each case by hand before the circuit was built. The reviews themselves simulated nothing. Each case is given at its worst corner, with the change made to the plan and the row of signoff/weitrak.toml or the printed figure that now covers it. No limit of the specification was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 1 to 20 mA step with 1 ohm ESR at typical and fast_hot. The hv PMOS slope (92 mV/dec) caps the pass transconductance at 25 /V at 25 C, and the lv pair caps B gm1 near 370 uS at 85 C, so crossover at 1 mA falls to 40 to 48 kHz and the undershoot estimate reaches 82 to 97 mV.
     - serious
     - Pass transconductance table rebuilt from the kit's slope. B gm1 of 500 uS or more at every corner from a 14 uA tail and a 1:4 mirror.
     - load_undershoot, phase_margin and amplifier_gm
   * - R2
     - slow_cold, 1.5 V, 20 mA, 0.1 ohm. Mz's gate chain can give only VIN - 0.15 V of source-gate voltage, so Mz stops near 0.5 V overdrive and Rz stays near 100 kohm, which brings p3 onto the crossover.
     - serious
     - A fixed rppd Rf of about 300 kohm across Mz sets Rz at light load, and Mz only spans 155 to 46 kohm between 1 and 20 mA.
     - phase_margin at slow_cold, chain_gate_limit and chain_sink_headroom
   * - R3
     - typical and fast_hot. hv NMOS diode loads near moderate inversion leave the weak-inversion lv pair 0.03 to 0.06 V of source-drain voltage, so it runs in triode and Gm falls by 1.8 times.
     - serious
     - Loads that leave the pair 0.12 V (4 UT) or more at fast_hot.
     - pair_headroom at every corner
   * - R4
     - fast_hot with ss at its clamp. An ss clamp at 0.6 V lets the ss device keep a share of the reference-side current and lowers VOUT by 9 mV (27 mV at 0.55 V).
     - serious
     - Clamp held between 0.75 V and 0.9 V at every corner.
     - regulation at fast_hot, and ramp_clamp
   * - R5
     - VIN 3.3 to 3.6 V, 20 mA, VREF stepping to 0.5 V after the ramp has clamped. The target jumps with no ramp, giving about 0.45 A of inrush and 1.33 V at VOUT.
     - serious
     - run also needs VREF above a gate-input detector threshold of about 0.35 V. While run is low the pass gate is pulled up and the ramp is discharged.
     - late_reference_inrush and late_reference_overshoot (VREF 200 us after EN) at every corner
   * - R6
     - startup_time at slow_cold, 1.5 V, 20 mA. A strong-inversion beta multiplier spreads 2.9 times over the corners, so the ramp alone takes up to 140 us.
     - serious
     - Weak-inversion PTAT bias over rppd (2.25 times spread), ramp near 60 us at typical, pass sized for 33 mA at 0.3 V.
     - startup_time, startup_inrush, and the crossing runs (doc/crossings.rst)
   * - R7
     - regulation_mismatch at 1.5 V, 20 mA, slow_cold. The systematic error (22 mV) plus 2.5 sigma of 4.5 mV gives 33 mV against 30 mV, and 2.5 sigma covers all 30 samples with only 83 % chance.
     - serious
     - The mismatch point gets its own budget of 18 mV systematic and 3.5 mV sigma (input sigma 1.2 mV from 10 um2 lv pair devices and 60 um2 hv mirrors).
     - regulation_mismatch
   * - R8
     - A real EN edge in every deck makes the regulation row alone about 16 ms of transistor transient.
     - moderate
     - Regulation, ground current and shutdown from an operating point with EN held, checked by a short transient from it.
     - regulation_hold (op_drift_mv), and the CI run time printed by .ci/run

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - EN tied to VIN ramping at 2 mV/us, 0.1 mA. run rises near 1 V of VIN, so the ramp is spent at about 1.12 V and VOUT later overshoots to about 1.245 V while the amplifier pulls the gate back.
     - serious
     - run also needs VIN valid, a gated VIN divider compared with VREF (1.354 V at typical, from a scratch run of weitrak_enable's schematic that is not kept in the project).
     - supply_ramp_overshoot (startup case vin_ramp), highest VOUT 1.2037 V in the signoff run
   * - 2
     - Start-up overshoot checked only at 20 mA, while 0.1 mA needs the larger gate move at the lowest crossover.
     - serious
     - The startup bench also starts at 0.1 mA with ESR 0.1 and 1 ohm, and startup.vout_peak_v is the highest peak of every start-up case.
     - startup_overshoot, highest VOUT 1.2039 V in the signoff run
   * - 3
     - Benches that drive EN from 0 V to VIN would pass an enable stage that never starts from 1.1 V, or that leaks at 0.4 V.
     - serious
     - The startup and bias benches step EN from 0.4 V to 1.1 V, at VIN 1.5 V and 3.6 V, and the shutdown bench holds EN at 0.4 V.
     - startup rows, bias_startup, shutdown_current (0.088 uA at fast_hot, 85 C, 3.6 V in the signoff run)

Review of the first cut
-----------------------

The first cut was read cell by cell, bench by bench, with its tests and documents, and run in scratch copies and in runs outside the project. The findings below are given in the project's own words, with the repair and the row or test that now covers each. Where the fault was in the circuit (C1, C2, C5, C6, C9), the row was run on the first cut's circuit once and failed there; the failing figures are in doc/failures.rst. Where a row guards a state that the circuit does not show (C3, C4), its catch was shown once on a patched copy, as recorded below the table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - typical, 3.3 V, 1 to 20 mA step, 0.1 ohm. Mz's gate covered 47 % of its move through the 0.5 pF sensing capacitor at 22 us, fell back to 15 % by 40 us and reached 53 % after 149 us. The 40 Mohm rppd Rb carried about 7.5 pF of its own, so the slow path took about 174 us. With Mz held where it sits 20 us after the step, the margin at 20 mA fell from 62.6 to 46.1 deg.
     - serious
     - Cf of 6 pF (one 63 x 63 um cap_cmim) carries the step, and is the slow path's only capacitor. Rb is 1.4 Mohm of rhigh in series with 3.2 Mohm of rppd, and the chain has no standing current.
     - zero_tracking (at least 0.8 at 5 and 50 us after each edge, every corner, both ESR ends), zero_tau (20 to 50 us), tracking_operating_point and tracking_hold. The first cut gave 0.160, -0.010 and 0.202, and 143 to 158 us. Fault zero_cf_wrong_node.
   * - C2
     - slow_cold, 20 mA, 0.1 ohm, VIN 1.5 to 3.6 V and back with 1 us edges. Mz's gate network referred to ground, so its source-gate voltage went from 1.25 V to 2.97 V after the rise, and Mz was off 20 us after the fall.
     - serious
     - Cf, Rb and Rf over one n-well at VIN, their body pins on VIN. The remaining output dip after VIN falls (27 mV) comes from the bias current's collapse, not the amplifier's headroom.
     - line_deviation (at most 80 mV), line_zero_reference (at most 0.15 V from 5 us after each edge), linestep_operating_point. The first cut's network was 1.33 V off.
   * - C3
     - The stability, PSRR and load-step benches read their figures from whatever operating point ngspice returned. A failed one silently became a transient one.
     - serious
     - Each bench prints VOUT at its operating point, and the load step its drift before the first edge. The stability, regulation, PSRR and line-step benches load VOUT with 1.2 V / iload, because an ideal sink held 20 mA with the pass off and VOUT below ground.
     - stability_operating_point, headroom_operating_point, psrr_operating_point, loadstep_operating_point, loadstep_hold, tracking_operating_point, linestep_operating_point, regulation_hold and regulation_mismatch. Catch shown on a copy without nodesets (below).
   * - C4
     - The figures for the first review's R1 to R4 were printed and judged by nothing, and the transconductance was read from a device value.
     - serious
     - Rows with the plan's bounds, and the transconductance from a small-signal run of the amplifier loaded by the zero and the pass device.
     - amplifier_gm (at least 500 uS), pair_headroom (at least 0.12 V), ramp_clamp (0.75 to 0.9 V), chain_gate_limit (at most 3.3 V), chain_sink_headroom (at least 0.15 V). Catches shown on patched copies (below).
   * - C5
     - typical. ready had no threshold: it rose with the amplifier's bias at 12.8 times its final value, and the ramp started at 13.8 mV/us against 8.9 mV/us.
     - moderate
     - Unequal copies: a quarter copy of the wide leg against four core units over twelve Rcore, which trips at half the final current and may lose a quarter of its current before ready stalls.
     - ready_threshold (0.4 to 1.2 of the final current, every corner) and ready_threshold_mismatch (30 samples). The first cut gave 1.59 to 2.93.
   * - C6
     - typical, 85 C. The EN on-trip was 0.603 V at VIN 1.5 V and 0.860 V at 3.6 V, and EN low was tried at 3.6 V only.
     - moderate
     - Two EN-driven currents are compared, so VIN drops out of the trip. A biased leg turns the regulator off quickly when EN falls.
     - enable_trip_low, enable_trip_high, enable_trip_supply (at most 0.1 V), enable_trip_mismatch, enable_off_delay, shutdown_current_low_supply (EN 0.4 V, VIN 1.5 V, 85 C). The first cut moved 251 mV.
   * - C7
     - slow_cold, 1.5 V, 20 and 33 mA. The pass gate near 0.37 V left the amplifier's output cascode about 0.1 V, and at 33 mA it was in triode.
     - moderate
     - The cascode replica stands on a 125 kohm rppd foot, so the sinks sit near 7 UT, and the cascodes are twice as wide.
     - amplifier_headroom (gain at least 48 dB at 1.5 V, 20 and 33 mA) with headroom_operating_point. The stability bench also prints the cascode's drain-source voltage, 0.092 V at 33 mA and slow_cold.
   * - C8
     - No measurement test had two unity crossings. loadstep.py read data that ended two samples after the down step, and startup.py never checked the end time of its peak-only cases.
     - moderate
     - Every measurement takes its expected stop time and fails on a short file.
     - tests test_several_crossings_take_the_worst (worst first, middle and last), test_data_ending_just_after_down_step_fails, test_late_reference_file_ending_early_fails, test_one_short_case_among_many_fails, and the same kinds of test for the tracking, line-step and rule measurements.
   * - C9
     - fast_hot, 3.6 V, 20 mA. EN low for tens of microseconds, then high: the ramp restarted from zero, the pass stayed off while VOUT fell, and the loop took over with a spike of more than 60 mA.
     - serious
     - ss and the ramp discharge while EN is low, and follow VOUT from a replica divider, 4 % below fb, while run is low.
     - restart_inrush (at most 60 mA), restart_overshoot (at most 1.23 V) and restart_recovery, EN low for 1 to 100 us at 0.1 and 20 mA. The first cut gave 67.9 mA.
   * - C10
     - The five generated schematics were grids of devices with net labels, from which the circuit could not be read.
     - style
     - Every leaf cell is drawn by hand in xschem, and each drawn schematic was netlisted and compared device by device with its generator's before the generator was removed. The stale mirror ratio went with the device read of tb/stability.sp.
     - make netlists builds every cell from its drawn schematic.

Catches on patched copies
^^^^^^^^^^^^^^^^^^^^^^^^^

Each run below used a scratch copy of the project with one change, and signoff sim on the named bench. None of these copies is kept.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Change
     - Run
     - Result
   * - every .nodeset removed from tb/stability.sp
     - stability, three corners
     - typical: 6 of 8 runs gave no value; at 20 mA VOUT was 0.109 V (0.1 ohm) and 0.118 V (1 ohm), with 54.7 and 85.4 deg of margin that phase_margin alone would have passed. slow_cold: no run gave a value. fast_hot: VOUT 0.23 to 0.26 V with 92 to 117 deg in four runs, and -2.94 V at 1.5 V and 33 mA, where amplifier_headroom alone read 56.7 dB. stability_operating_point and headroom_operating_point fail on each.
   * - the amplifier's tail halved (Mtail 28 to 14 um)
     - amplifier, typical
     - amplifier_gm 403.4 uS against 500 uS
   * - Rclamp halved (120 to 60 um)
     - regulation, fast_hot
     - ramp_clamp 0.688 V against 0.75 V, 6 of 8 points outside
   * - the amplifier's loads made 1/20 um
     - regulation, fast_hot
     - 4 of 8 operating points failed, so no pair_headroom catch was shown. No catch was shown for chain_gate_limit or chain_sink_headroom either.

These runs used the project as it stood after the cascode repair of C7 and before the transconductance and tracking repairs.

Tracking switches at the run edge
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

An earlier scratch run of the enable bench showed the nodes of the soft-start's replica divider below ground at the run edge. A scratch copy of the wakeup deck at typical, -40 C and 85 C, which saved these nodes through the wake-up (not kept in the project), gives the cause and the size. As run rises, track falls by VIN and track_b rises by VIN, and the charge that the falling gates of Ntrack_output, Ntrack_ramp and Ntrack_ss push into the divider outweighs that of the rising gate of Ptrack_output. track_tap goes to -0.165 V (85 C) and -0.180 V (-40 C) and track_top to -0.147 V and -0.157 V, below -50 mV for 0.37 to 0.50 ns and below -10 mV for 2.3 to 2.6 ns, while the divider returns them to ground. track rings 29 to 42 mV above VIN for 0.15 to 0.20 ns. The only junctions on these nodes are the n+ sources and drains of the three NMOS switches, which stay far from conduction at 0.18 V. ss moves by 0.81 mV at most and the ramp by 0.31 mV, so the start of the ramp is not disturbed. No change is made.

Review of the signed-off design
-------------------------------

The design that first signed off was read cell by cell, bench by bench, layout by layout and model line by line, and run on cases that no row then ran: mismatch on the start-up, EN glitches, VIN and VREF dips, a shorted output, the kit's antenna deck on the drawn cells and the model at the other supply. The plan's next stage (current limit, restart, trim) was reviewed once more by reading and hand calculation. The table gives each finding in the project's words with the row, test or run that covers it in this revision of the project. A first cut of the circuit repairs marked open is in the project's history (the commits from d6735ae to 30ad132); it was run bench by bench but not yet through a whole signoff run, so this revision does not contain it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Start-up at slow_cold, 1.5 V, 20 mA over mismatch: 130 to 171 us in 10 samples against 150 us, from a ramp current spread by small weak-inversion mirrors.
     - serious
     - Open. The first cut (a degenerated copy of the core's wide leg through a strong-inversion mirror) took 124.5 to 141.2 us over 30 samples into a 20 mA current sink.
     - open, in signoff/pending
   * - S2
     - A 300 ns EN low drops VOUT to 0.94 V at 20 mA; a restart under load falls 95 mV after run rises.
     - serious
     - Open. The first cut adds an RC on the EN detector's falling path, a reference hand-over from ss to VREF by a comparator, tracking of fb while run is low and a turn-on boost of the pass gate.
     - open
   * - S3
     - VIN-valid trips at 1.333 to 1.380 V with 21 mV of hysteresis, so a 120 mV dip at 1.5 V restarts the regulator.
     - serious
     - Open. The first cut rises near 1.42 V and falls near 1.28 V.
     - open
   * - S4
     - VOUT held at 0 V at 3.6 V draws 0.83 A.
     - serious
     - Open. The first cut, weitrak_limit, holds a short to 42 to 107 mA.
     - open
   * - S5
     - The kit's antenna deck fails weitrak_zero, Msense's gate on the Cc plate.
     - serious
     - Open, with the repair of the drawn cells.
     - open
   * - S6, S7
     - The model fitted at each corner's own supply misses the undershoot by 16.6 to 18.5 % at 1.5 V, and it has no wake-up, VIN-valid, ground current or noise.
     - serious, moderate
     - Open, with the model's own work.
     - open
   * - S8
     - The phase-margin points missed the worst case, 58.1 deg at 3 mA and 1.5 V.
     - moderate
     - The locked limits now name 0.1, 1, 3, 10 and 20 mA at 1.5 V and 3.6 V.
     - phase_margin, with stability_operating_point, stability_hold and the chain rows at the same points
   * - S9
     - make failed on a clean clone, since the typical target simulated drawn cells whose GDS only make test built.
     - serious
     - The typical target builds the GDS first.
     - make on a clean clone
   * - S10
     - Operating points reached through ngspice's transient fallback went unnoticed, and the .ac benches had no drift check.
     - moderate
     - A 100 us hold transient before each .ac, and every deck bench prints fallback_ops, the count of operating points the fallback made.
     - stability_hold, psrr_hold, quiescent_hold, the printed fallback_ops
   * - S11
     - At ff, -40 C, 3.6 V with slow passives the bias injector stayed on, its follower 0.57 V above nbias.
     - moderate
     - Open. Four core units in the injector's limiter hold the follower off at that crossing, but stopped the line-step operating point at slow_cold (doc/failures.rst). The crossing fast_cold_slow_passives is added to make crossings, and the bias bench prints start_margin_v.
     - open
   * - S12
     - Rz moves 15.4 % from VIN 1.5 V to 3.6 V at 1 mA, from the sense mirror's sink following VIN.
     - moderate
     - Open. A 40/4 um mirror gave 3.1 % in the first cut, but its effect on line_zero_reference was not yet run.
     - open
   * - S13
     - Drawn cells without rings or cross-coupled pair, single cuts, and an LU.b measure that grows an octagon.
     - moderate
     - Open, with the repair of the drawn cells.
     - open
   * - S14
     - Inrush judged with a 60 ohm load only; a 20 mA sink gives more (32.0 mA against 26.8 mA at slow_cold).
     - minor
     - Open, with S1.
     - open
   * - S15
     - After a 20 to 0.1 mA step VOUT stays 10 mV high for 150 us.
     - minor
     - Open, with the load-transient accelerator.
     - open
   * - S16
     - The kit's PCell library writes one fixed file in the temporary folder, so two GDS builds at once can collide.
     - minor
     - Each GDS build runs with its own TMPDIR.
     - the Makefile's GDS rule
   * - S17
     - README and datasheet gave 146.4 us as the greatest start-up time, not saying that it holds for nominal devices only, and named no load for the inrush rows.
     - moderate
     - Notes below the rows tables give S1 and S14.
     - README and datasheet
   * - N2 to N5
     - Restart with two reference devices in weak inversion (53 to 82 mV low), limit spread of a PTAT reference, hard start when a short is removed, inrush of a faster ramp.
     - serious
     - Open, with S1 to S4.
     - open
