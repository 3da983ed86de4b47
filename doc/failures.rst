Design failures
===============

Each entry gives what failed, its cause and the fix. Figures come from the runs named with them.

Amplifier gate did not rest high at start-up
--------------------------------------------

With ss and fb both at 0 V, the first amplifier had the ss device in parallel with the VREF device on one load and was expected to hold the pass off because the ss side was made wider. The common source fell to 0.63 to 0.75 V, the pair went into triode, and the matched loads split the tail evenly whatever the widths. The gate rested at VIN - 0.27 V (typical), VIN - 0.46 V (slow_cold) and VIN - 0.28 V (fast_hot), so the pass conducted before the ramp (block runs of weitrak_amplifier with weitrak_zero and weitrak_pass at the three corners).

Fix: the ss device drains into its own hv NMOS load, whose 6 times sink feeds the mirror beside the reference side. At an even split the pull-up outweighs the pull-down 1.5 to 1, and the gate rests within 0.09 V of VIN at every corner. At the ss clamp this path carries under 0.3 % of the reference-side current.

Cascoded lv loads lost gain
---------------------------

lv NMOS loads behind hv cascodes biased from the common source were tried against the pair's triode limit. The cascodes switched off with the inputs at 0 V, and the gain at fast_hot fell to 46 dB against 48 dB. Fix: hv NMOS loads of 68/8 um in weak inversion, which leave the pair 0.165 V at fast_hot and 49.9 dB of gain at 0.1 mA. These loads were replaced later, as the entry on the ramp below describes. The figures come from scratch runs of the schematic that are not kept in the project.

Rb too short for the sensed bias
--------------------------------

Ten rppd units of Rb gave Rb (Cf + Cgz) = 18.8 us against 20 us. Thirteen units give 20.7 us at fast_hot and 24.4 us at typical. The figures come from scratch runs of weitrak_zero's schematic that are not kept in the project.

Whole-regulator operating point did not converge
------------------------------------------------

The first regulation runs at -40 C, and the load step at 1.5 V and 25 C, failed gmin and source stepping, and ngspice fell back to a transient operating point. One such run at 85 C and 3.6 V left VOUT at 1.298 V (signoff sim regulation, typical). The enable latch, the bias loop and the regulation loop have several solutions when started from zero. Fix: every bench that starts from an operating point sets .nodeset on the enable, ready and run nets, ss, the pass gate, the bias core and VOUT for the state it holds, and the simulator options allow 1000 iterations for the operating point. The regulation, quiescent and loadstep benches then converge directly at the typical corner, and the regulation bench's hold check (row regulation_hold) shows under 0.01 mV of drift in the 100 us transient that follows.

Ground current read as zero
---------------------------

The quiescent bench first returned the GND pin through its own ammeter and read 0 uA. ngspice joins every node named gnd to node 0, so the subcircuits' GND pins bypassed the ammeter. The bench now takes the ground current as the input current less the load current, read through an ammeter in series with the load.

Operating-point figures lost after the transient
------------------------------------------------

The hold check compared the transient with a vector made in the operating-point plot, which ngspice no longer sees once the transient plot is current, so op_drift_mv was not printed. The operating-point value is now kept in a control variable.

Operating points failed at the outer corners
--------------------------------------------

With those nodesets, signoff sim regulation at slow_cold still failed every -40 C run, and then the 20 mA runs at 1.5 V; bias at slow_cold, 3.6 V and -40 C failed its shut-down operating point. Three causes were found by taking the whole -40 C solution from a temperature sweep from 25 C, using it as a nodeset, and dropping one node at a time:

- The nodesets on the PTAT core (nbias 0.55 V, pbias VIN - 0.75 V) were 50 to 90 mV off at -40 C, and Newton ran to NaN from there. The core is now left free; it converges by itself from the other guesses.
- The pass gate guess VIN - 0.75 V was 0.4 V high at 20 mA. It now follows the load, VIN - 0.75 V - 18 ohm x iload, from the pass gate voltages at 0.1 and 20 mA (0.81 V and 0.37 V at 1.5 V, slow_cold, -40 C).
- In power-down, stacked off devices and idle diodes are held only by femtoamperes of leakage at -40 C, and the matrix went singular. The simulator option rshunt=1e15 (1 fA per volt from every node) keeps it solvable and adds at most a few fA to any current that a bench reads.

After the change every regulation run at the three corners converges directly, with at most 0.006 mV of drift in the hold check (signoff sim regulation at typical, slow_cold and fast_hot), and so does the bias bench at all three. No run log of the whole signoff run then showed gmin stepping, source stepping or a transient operating point. That did not last: later runs reach some operating points through the fallback, and every bench now prints their count as fallback_ops (README, Results).

Stability operating point at 1.5 V and 33 mA
--------------------------------------------

Once the wake-up cells were merged, the stability bench's operating point at slow_cold, 1.5 V failed first at 20 mA and, after the soft-start tracking nodes were given nodesets, at 33 mA. Gmin stepping failed, and the run ended with VOUT at -2.26 V, which the row headroom_operating_point caught (signoff sim stability, slow_cold). In a scratch copy, dropping any one of several nodeset lines made the same point converge, so the guesses were not at fault. The load was an ideal 33 mA sink, and while the pass is nearly off in Newton's first steps it pulls VOUT below ground, far from any state that the circuit can hold. Fix: the bench loads VOUT with a resistor of 1.2 V / iload, as a test board does. Every point then converges at the three corners, and the phase margin moves by under 0.2 deg (58.85 deg against 58.75 deg at slow_cold, signoff sim stability at typical, slow_cold and fast_hot). The nodeset on the unused ibias_zero sink, a guess 0.9 V below VIN for a node that sits near ground, was removed.

The amplifier did not follow the ramp from 0 V
----------------------------------------------

In the first whole start-up the amplifier did not follow ss from 0 V, and the input current peaked at 430 mA (signoff sim startup, typical). With ss and fb near 0 V the lv pair's common source fell below the hv NMOS loads' threshold, the pair went into triode, and the amplifier lost its gain until ss passed about 0.4 V; the pass then charged the capacitor at full current. Fix: lv NMOS diode loads and lv sinks under the pair, which stay in saturation from 0 V, with hv cascodes between them and the VIN-side mirror on a fixed replica bias; the ss device went back to the reference side at 1.2 times the reference device's width. The inrush then peaked at 48.9, 38.9 and 50.0 mA at 3.3, 1.5 and 3.6 V (signoff sim startup, typical).

Output mirror ratio 4.4 instead of 4
------------------------------------

The replica bias that sets the cascodes gave the output sink a different foot voltage from the diode side, so the 1:4 mirror ran at 1:4.4 (scratch runs of the schematic, not kept in the project) and the tail share left for the gate pull-down moved with the corner. The replica now carries the same current density as the diode side, so both feet sit at the same voltage.

A scratch bench with an ideal current load
------------------------------------------

One scratch run of the amplifier alone used an ideal current source as its load and showed a gain that the whole regulator does not have. Benches now load each block with its next stage (the amplifier with weitrak_zero and weitrak_pass), and no ideal source stands between blocks.

Input current doubled at the start of the ramp
----------------------------------------------

At fast_hot and 3.6 V the input current peaked at 65.9 mA, 2 us after run rose, against a 44 mA plateau for the rest of the ramp (signoff sim startup, fast_hot). The pass gate starts at VIN and must fall about 0.9 V before the pass conducts. The amplifier pulls it down only in proportion to the error, so the loop was 2.2 us behind a ramp that started at its full slope (13 mV/us on ss), and it caught up with about 60 nC of extra charge. Three changes were tried before the one kept:

- A release delay after run with a narrower ss device (0.8 times Mfb), so the loop closed on a 20 mV pedestal before the ramp. The pedestal overshot, the pass turned off again, and the peak stayed at 66.1 mA.
- The same delay with a slower release of the discharge switch. The peak fell to 61.3 mA, but the delay scales with the ramp, and at slow_cold it would have pushed the start-up time past 150 us.
- A quicker bias filter for the tracking zero, and an ss device of 1.0 or 1.05 times Mfb (scratch runs only). The peak stayed between 63.6 and 65.6 mA.

Fix: the amplifier sees the ramp through an 800 kohm rppd and one of the four ramp capacitor units, which leaves the ramp's slope unchanged but starts it from zero slope. The peak is now 45.5 mA at fast_hot and 3.6 V, and the start-up time at slow_cold and 1.5 V grew from 121 us to 127 us (signoff sim startup at the three corners). A second discharge switch empties the filter capacitor when run falls, so a short EN pulse cannot restart from a charged ss.

Output cascode in triode at 1.5 V and cold
------------------------------------------

At slow_cold and 1.5 V the gate falls to 0.246 V for 33 mA (20 mA of load and the ramp's charging current). The cascode replica held the output sink's drain at the load's gate-source voltage, 0.27 V at -40 C, so the sink's drain sat 0.024 V below the gate, the output cascode was in triode and the amplifier's gain fell to 33 dB (scratch runs of the closed regulator at 20 and 33 mA). Fix: the replica now stands on a 125 kohm rppd foot instead of an lv diode. The bias current is PTAT over rppd, so the sink drains sit at about 7 UT (0.15 V at slow_cold, 0.23 V at fast_hot), and the cascodes are twice as wide to run near weak inversion. At 33 mA and 1.5 V the gain is 55.7 dB (slow_cold), 56.0 dB (typical) and 56.7 dB (fast_hot), with 0.092 V across the cascode at slow_cold (signoff sim stability at 1.5 V, 20 and 33 mA).

Lower sink drains cost transconductance at slow_cold
----------------------------------------------------

The sinks now run 0.12 V below the loads' drain voltage at -40 C, and drain-induced barrier lowering in the 2 um lv NMOS takes about 9 % off the 1:4 ratio there. The transconductance at slow_cold fell from 503 uS to 457.5 uS against 500 uS (signoff sim amplifier, slow_cold), while typical and fast_hot give 668.5 uS and 765.6 uS. A sink level of 0.11 V gave 439 uS, and one of 0.134 V gave 449 uS. More tail current would restore it, but the ground current at fast_hot is already above its limit. The entry below gives the fix.

Transconductance restored by a wider pair
-----------------------------------------

Four changes were tried against the 457.5 uS at slow_cold, each on the schematic with everything else as above (signoff sim amplifier, slow_cold):

- Loads and sinks at L = 4 um with their widths unchanged, for less drain-induced barrier lowering: 475.3 uS.
- Loads and sinks at 80/4 um and 320/4 um, the same W/L at twice the length: 484.8 uS.
- A wide-swing cascode on the load side, so that the loads' drains sit at the sinks' level, was not built. At fast_hot the loads' gate-source voltage is 0.143 V while the sinks sit at 0.317 V (operating point of the amplifier bench, fast_hot), so no cascode can bring the loads' drains up to the sinks there.
- A wider input pair, so that it runs deeper in weak inversion (gm/Id was 33 per volt at slow_cold against about 38 at the limit): 497.9 uS at 80 um, 521.8 uS at 120 um and 531.5 uS at 160 um.

Fix: Mfb and Mref are 120/0.5 um, each four units of 30 um, and Mss is five such units (1.25 times Mfb). The transconductance is 521.3 uS at slow_cold, 785.9 uS at typical and 903.9 uS at fast_hot (signoff sim amplifier at the three corners). The crossover rises with it, and the lowest phase margin is 61.7 degrees at slow_cold and 56.7 degrees at fast_hot (signoff sim stability). The ground current at typical is unchanged at 87.3 uA (signoff sim quiescent, typical).

Input pair too far from its n-well tie
--------------------------------------

The first drawing tied the pair's n-well with one ntap1 column at the left end of the row. The kit's deck found P+ areas of the middle units up to 22 um from it against 20 um (LU.a, signoff run signoff/weitrak_amplifier.toml). The tie is now a 1 um ntap1 strip above the whole row, inside the same n-well, at most 16 um from any P+ area, and the VIN well was moved up to keep 1.8 um of p-well between the two wells.

Start-up operating point failed on the drawn amplifier
------------------------------------------------------

With the extracted amplifier, the start-up bench's first operating point failed at slow_cold, first at 3.6 V and, after three nodesets, at 1.5 V (signoff sim startup, slow_cold). Gmin and source stepping failed and the transient operating point stopped with a time step too small. In the shut-down state the idle amplifier's nodes rest on leakage alone at -40 C, and the extraction adds nodes (dummies, and the rppd body as a floating net with 17.7 fF to GND), which moved Newton off a path that had converged on the schematic by luck. Removing the floating body net alone also made it converge, but that net is the extraction's. Fix: the bench sets nodesets on the idle amplifier's labelled nets (common_source, cascode_bias, drain_fb, drain_ref, sink_out and sink_mirror at 0 V, mirror at VIN), the values that the converged solution gives within a few millivolts.

Mz did not follow a load step
-----------------------------

The first cut coupled the pass gate to Mz's gate through a 0.5 pF Csense, with 13 rppd units (40 Mohm) as Rb. The rppd line carried about 7.5 pF of its own, so Csense moved Mz's gate by a small part of the step, and the slow path's time constant was about 150 us. Run on that schematic (cells/weitrak_zero.sch of the first commit, netlisted into a scratch copy), the tracking bench gave a worst fraction of 0.160 at typical, -0.010 at slow_cold and 0.202 at fast_hot against 0.8, and a time constant of 143, 158 and 129 us against 20 to 50 us (signoff sim tracking at the three corners).

The repair makes Cf the slow path's only capacitor and keeps the rest of zero_gate under 1 pF. Four sizings were run before the one kept (signoff sim tracking, the worst of both ESR values):

- Cf of 6 pF (63 x 63 um) and Rb of 4 Mohm of rhigh, with the chain's 0.5 uA standing current kept. The worst fraction was 0.805 at typical, 0.558 at slow_cold and 0.838 at fast_hot, and the time constant 27.1, 43.0 and 16.0 us. rhigh spreads 2.7 times over the corners (its sheet resistance by 1.7 from wcs to bcs, and -2300 ppm/K), which no single value fits into 20 to 50 us.
- Rb split into 1.6 Mohm of rhigh and 2.3 Mohm of rppd, which brought the spread down to 1.9 (30.1, 40.8 and 21.8 us). The falling edge still failed at slow_cold with 0.548. After a release the pass turns off for about 40 us while the output capacitor discharges into the 1 mA load. Cf carries Mz's gate with the pass gate, but the chain stops at its standing current, and Rb moves Cf's charge by the difference for the whole time. When the pass comes back, Mz's gate is 0.17 V past its settled level.
- The standing current cut to about 30 nA. The falling edge rose to 0.724 at slow_cold, but the rising edge fell to 0.765 at typical, because the chain's settled step then exceeds the pass gate's step that Cf can carry.
- No standing current. The falling edge reached 0.862 at slow_cold, and the rising edge 5 us after the step fell to 0.761 at typical and 0.747 at fast_hot. The chain diode (10/2 um) runs in strong inversion and steps 1.36 times as far as the pass gate from 1 to 20 mA.

Fix: no standing current, a chain diode of 20/2 um whose step is close to the pass gate's, Mz widened from 5 to 7 um to keep its conductance at 20 mA, Cf of 6 pF, and Rb of 1.4 Mohm of rhigh in series with 3.2 Mohm of rppd, both over an n-well at VIN. The ibias_zero and en_on ports went with the standing current, since nothing else used them. The worst fraction is now 0.969 at typical, 1.011 at slow_cold and 0.939 at fast_hot, and the time constant is 29.4, 38.6 and 22.1 us (signoff sim tracking on the schematic, before the cell was drawn). The phase margin is at least 62.1, 61.7 and 61.6 deg at typical, slow_cold and fast_hot (signoff sim stability), and the load step gives at most 23.4 mV of undershoot and 25.8 mV of overshoot (signoff sim loadstep, slow_cold).

Mz's gate network followed ground
---------------------------------

The first cut's Rb lay over the substrate, with its capacitance to ground, so a VIN step moved Mz's source-gate voltage by most of the step. On that schematic, the line step bench put Mz's source-gate voltage 1.33 V from its settled value at every load and ESR (signoff sim linestep, slow_cold, scratch copy). Fix: every capacitance on Mz's gate refers to VIN. Both parts of Rb lie over an n-well tied to VIN with their body pins on VIN, and Cf's other plate is the pass gate, which follows VIN.

What remains is the pass gate's own move. The pass device's gate-drain capacitance to VOUT holds the gate back while VIN rises, the output overshoots by a few millivolts, and at 0.1 mA the loop then holds the pass nearly off for about 20 us. Cf carries that move to Mz as intended (Mz is off at this load). Rf first lay over the substrate, and its capacitance from zero to ground added to the lag. With Rf over the VIN well as well, Mz stays within 0.097 V at typical, 0.137 V at slow_cold and 0.059 V at fast_hot (signoff sim linestep --schematic at the three corners).

Cc's bottom plates read as ground capacitance
---------------------------------------------

The drawn cell puts the whole Cc array, Rf, Rb and Cf over one n-well tied to VIN. With the 16 bottom plates drawn as one Metal5 sheet, Magic gave the sheet 0.50 pF to GND and only 48 fF to the well, and the row line_zero_reference read 0.232 V at slow_cold and 0.185 V at typical, 0.1 mA, 0.1 ohm, against 0.15 V (signoff sim linestep on that extraction). A scratch run of the schematic with 0.5 pF from zero to GND gave 0.240 V at slow_cold, and one with the same capacitance to VIN 0.124 V (signoff sim linestep --schematic, slow_cold), so the reference of that capacitance decides the row. A Metal1 plane on VIN under the array moved only 71 fF and needed slits, and was dropped.

Scratch extractions of cap_cmim arrays over a tied well, 64.5 um units at 67 um pitch on one Metal5 sheet, showed the cause. A 3 x 3 array gives 0.29 pF from its bottom plates to the well, and a 4 x 4 array 11 fF to the well and 0.53 pF to the substrate. Magic loses the well under a single Metal5 region of this size. Fix: each unit keeps its own bottom plate, strapped to its neighbours by 4 um Metal5 straps, under one TopMetal1 sheet. The extraction now gives 0.509 pF from zero to VIN and 29 fF to GND, and line_zero_reference reads 0.101, 0.138 and 0.060 V at typical, slow_cold and fast_hot (signoff sim linestep on the extraction).

Output dip after VIN falls
--------------------------

At slow_cold, 20 mA and 1.5 V the output dipped 43.8 mV about 10 us after VIN fell from 3.6 V (signoff sim linestep, slow_cold, before the repair). The cause is in the bias block. The fast fall takes the beta multiplier's current down for about 10 us (nbias from 0.644 to 0.497 V, the amplifier's bias diode from 0.97 to 0.63 V source-gate). The amplifier's tail and its output cascode bias (1.01 V to 0.51 V) follow, the output sink's drain drops to 0 V, and the amplifier cannot pull the gate from 0.417 V down to the 0.374 V that 20 mA needs until the bias recovers. The output then falls at about 3.5 mV/us. The amplifier's own headroom is not the cause: it holds 55.7 dB at 33 mA and 1.5 V (signoff sim stability, slow_cold). With the repaired zero network, which no longer draws on ibias_zero, the dip is 26.5 mV on the schematic and 27.3 mV on the extraction (signoff sim linestep, slow_cold, with and without --schematic). The bias and the amplifier were not changed here.

Ready rose at any bias current
------------------------------

The ready detector compared a PMOS copy of the core's wide leg with the same four units over twice Rcore. At one nbias the more degenerated sink always carries less than the wide leg, so ready rose as soon as ready_sense could charge, with no threshold at all. In the bias bench ready rose with the core at 1.59 to 2.93 times its final current and the amplifier's bias at 2.9 to 14.4 times its final value (signoff sim bias, typical, 1.5 V and 3.6 V). The start-up injector fed nbias from VIN until ready, and at 3.6 V it pushed the core far past its operating point.

Fix: a quarter copy of the wide leg against the core's four units over twelve Rcore. The sink carries more than the copy below half the final core current and 0.74 of it at the final current, so the copy may lose a quarter of its current before ready stalls. The injector now drives a follower into nbias and is starved by a two-unit copy of the core, so it stops by itself as the core comes up and passes no current through Pcore_diode into the ready copy. The first inverter is skewed low and a weak hold makes ready snap. The difference current that charges ready_sense is small, so ready rises after the core has settled, at 1.01 to 1.17 of the final core current (signoff sim bias at the three corners) and at 1.02 to 1.13 over 30 mismatch samples (signoff sim bias, typical, 30 samples). The bias start-up at slow_cold and 1.5 V grew from 1.74 us to 11.5 us, and the start-up time there from 126.9 us to 143.1 us (signoff sim startup, slow_cold).

A strong hold (0.5/2 um) was tried first. Its fast ready_sense edge kicked nbias through the sink's drain overlap, and the core read 1.8 to 2.3 times its final current at the moment ready rose at 3.6 V (scratch runs of the bias bench with edited netlists, not kept in the project). Without any hold, a slowly rising ready stopped the 3.6 V transient at typical with a time step too small.

Run pulsed high below the VIN-valid threshold
---------------------------------------------

With VIN at 1.25 V, run rose to 100.3 % of VIN about 3 us after EN (signoff sim wakeup, typical, 85 C). When the bias started, the VIN-valid comparator's tail charged its common node before the mirror diode conducted, so vin_compare jumped and pulled vin_low down. The divider tap, at about 1 Mohm, was also kicked above VREF for a moment.

Fix: the compare nodes are held low until ready, and vin_low and vref_low are held high until ready has passed an RC delay of about 2 us, by a reset device strong enough to outpull the gain stage. A first version with the weak reset let vin_ok rise at VIN 1.29 V (signoff sim enable, typical, -40 C), and a delay of 0.5 us at fast_hot let run pulse to 100.4 % of VIN at 1.25 V and -40 C (signoff sim wakeup, fast_hot). Run now stays below 0.005 % of VIN at 1.25 V at every corner and temperature (signoff sim wakeup), and VIN-valid asserts at 1.355 to 1.374 V (signoff sim enable at the three corners).

EN trip followed VIN
--------------------

The EN input was a long NMOS against a PMOS load with its gate at ground, whose current grows steeply with VIN. The on trip was 0.631 V at VIN 1.5 V and 0.881 V at 3.6 V, 251 mV apart (signoff sim enable, typical, 85 C), and 0.785 V and 1.034 V at slow_cold and -40 C.

Fix: two currents driven by EN are compared. Eight units of the input device over 1.6 Mohm of rhigh feed a PMOS mirror, which pulls en_sense up against one plain unit. The trip is where the undegenerated unit catches up with the degenerated leg, which depends on neither VIN nor, with the input devices in moderate inversion, much on temperature. The on trip is 0.724 to 0.804 V and moves at most 15 mV between VIN 1.5 V and 3.6 V (signoff sim enable at the three corners, -40 C and 85 C), and 0.723 to 0.751 V over 30 mismatch samples (signoff sim enable, typical, 30 samples).

EN low went unseen at -40 C
---------------------------

With the detector above alone, EN driven to 0.4 V in 1 us left both compared currents at femtoamperes before en_sense had risen, and at slow_cold the regulator stayed on through 100 us of EN low (VOUT still 1.1997 V when EN returned, signoff sim restart, slow_cold). An always-on keeper of two 0.5/100 um PMOS devices made it turn off but moved the trip by 190 mV between VIN 1.5 V and 3.6 V.

Fix: while the regulator runs, a biased leg (one ibias_enable unit against eight input units) senses EN below about 0.65 V and pulls en_sense up. EN falling through 0.75 V now drops run within 0.46 to 0.89 us (signoff sim restart at the three corners).

Restart from a partly charged output
------------------------------------

After EN was low for a short time at 20 mA, the ramp restarted from zero while the output had hardly fallen. The pass stayed off until the ramp caught up, and the loop then took over with a spike of 67.9 mA (signoff sim restart, fast_hot, 3.6 V, EN low for 1 us).

Fix: the ramp and its filter are discharged while EN is low, and while EN is high and run is low they follow VOUT / 2.5 from a replica divider, 4 % below fb. The ramp current is switched off until run rises, because it otherwise lifted the tracked ramp 4 mV above the tap at VOUT 0 V. The restart now peaks at 56.0 mA (fast_hot), 46.6 mA (typical) and 39.7 mA (slow_cold), with VOUT at most 1.2012 V and back within 1.1992 V or more 170 us after EN rises (signoff sim restart at the three corners).

Transients stalled as the wake-up logic switched
------------------------------------------------

Several runs stopped with a time step too small and trouble reported at node vin, each at a switching edge of the new wake-up logic: the delayed ready crossing its inverter (signoff sim startup, slow_cold, 1.5 V, and typical), the fast-off leg as EN fell (signoff sim restart, slow_cold and typical, 3.6 V) and one mismatch sample of the bias bench. Three changes were made, each checked on the stalled decks in scratch runs:

- The delay resistor is rppd (0.95 Mohm with 3 pF) instead of rhigh, with which the stalled transients ran through.
- Wire loads of 10 to 50 fF are placed on the internal nodes of the fast-off leg and the ready loops (ready, ready_b, ready_late, ready_late_b, en_low_sense, en_force_b), and 20 fF on en_degenerate, the bare rhigh terminal of the EN detector, which stalled the restart bench at typical and 3.6 V as EN fell.
- A snap hold on the delayed ready, added against the slow RC edge, was removed again, because its loop stalled the restart bench at fast_hot and slow_cold with either 200 ns or 50 ns steps.
- The transients of the enable, wakeup and restart benches and the supply-ramp case of the startup bench step at most 100 ns. With 500 ns the supply-ramp case stalled at 679 us (typical, 1.5 V), and with 200 ns the restart bench stalled at the wake-up edge (typical); both ran through with 100 ns in scratch runs of the stalled decks.

Ramp clamp above 0.9 V at slow_cold
-----------------------------------

ss rests at 0.9045 V at slow_cold, -40 C and 3.6 V against at most 0.9 V, and at 0.7587 V at fast_hot, 85 C and 1.5 V (signoff sim regulation at the three corners); the earlier soft-start cell gave 0.9087 V at the same point. Temperature moves the clamp by only 15 mV at one supply, but VIN moves it by 61 mV, because the core current rises about 30 % from VIN 1.5 V to 3.6 V (1.64 uA and 2.12 uA on ibias_amp at typical, signoff sim bias) through channel-length modulation of the uncascoded beta multiplier, and the clamp's IR term follows it. Doubling the length of the ramp mirror changed the clamp by under 1 mV, and a sink twice as long kept the 57 mV spread (scratch runs of the regulation deck). The row stays open.

EN ramp at 3.6 V stopped as ready rose
--------------------------------------

At typical, -40 C and VIN 3.6 V, the EN ramp of the enable bench stopped with a time step too small at 127.0 us, 2.1 us after the trip, as ready rose (signoff sim enable, typical, -40 C). The cause is in the bias cell. When ready_b falls, start_b rises and turns off the start-up injector Pinject (0.5/100 um). The charge of its long channel is pushed into start_drive, which carries only the small gate of Nstart_push and junctions, and start_drive rose to 4.35 V, 0.75 V above VIN, where the drain junction of Pinject to its n-well conducts. With VIN fed directly from the source, ngspice names start_b as the trouble node instead of vin. In scratch copies of the stalled deck, 20 fF from start_drive to ground let the run through, while the same capacitance on ready_chain5 of the bias cell, or on vin_ok and vref_ok, or on vref_threshold of the enable cell did not. At fast_hot and -40 C, where the run goes through, start_drive still rises 0.76 V above VIN as ready rises (scratch run of that deck). The repair belongs to the bias cell and is not made here.

Newton lost at the release of the valid flags
---------------------------------------------

The other stalls of the enable bench come where a slow input crosses the threshold of a minimum inverter during the wake-up. The VIN ramp at typical and -40 C stopped at 68.6 us as vin_low fell through the vin_ok inverter (signoff sim enable, typical, -40 C). Four of 30 mismatch samples stopped at the first inverter of the ready delay, whose input rises at about 0.3 V/us through 0.95 Mohm into 3 pF: samples 3, 17 and 24 in the EN ramp at 1.5 V and sample 18 in the VREF ramp (signoff sim enable, typical, 30 samples). In every case the step fell from between 10 and 100 ns to 1e-19 s at one time point, and the kit's resistor models reported terminal voltages beyond their vmax, so Newton had diverged and did not recover at any smaller step. ngspice names vin only because it is the first node it checks.

Whether a run stalls depends on the last bit of its step history. The stalled VIN ramp ran through with its step limit written as 100n instead of 0.1u, with the supply fed directly instead of through 0.05 ohm, and with 20 fF added on vref_threshold and vref_common, two nodes that do not move at the edge (scratch runs of the stalled deck). A change checked on the stalled deck alone therefore shows nothing, and this also holds for the changes of the entry on the wake-up logic above. Changes have to be judged by the number of stalled runs over many decks. Two were tried that way, and neither was kept:

- 20 fF wire loads on vin_ok and vref_ok, the routes from the comparators to the run gate, which carry none in the schematic. The VIN ramp at -40 C then ran through, but sample 9 stopped at the first inverter of the ready delay (signoff sim enable, typical, 30 samples, one of 30 stalled). The same capacitance on vref_threshold and vin_mirror instead did exactly as well: the VIN ramp ran through and one of 30 samples (sample 13) stopped 8.4 us after its trip, where samples 3, 9 and 17 stopped 8.1 to 8.6 us after theirs (scratch runs of the 30 sample decks and the -40 C deck of the run before).
- Step limits of 40 to 50 ns against 90 to 100 ns, in steps of 1 ns, on the stalled VIN ramp and on the stalled VREF ramp of sample 18 (scratch runs). The VIN ramp stalled at 42 ns, and at 97 and 98 ns, and the VREF ramp ran through at all 22 limits.

The rows stayed open until the step control of the entry on truncation error below.

Soft-start sink cascoded against VIN
------------------------------------

The ramp clamp also missed at the crossing corners, where an earlier run gave 0.926 V and 0.747 V. Its IR term follows the ramp current that Pramp copies from Pss_diode, which Msink_ss feeds. A scratch DC sweep of the regulation deck at slow_cold and -40 C (not kept in the project) gave these currents at VIN 1.5 V and 3.6 V:

============  ===========  ===========  ======
Current       1.5 V        3.6 V        Change
============  ===========  ===========  ======
Core diode    0.291 uA     0.338 uA     +16 %
Msink_ss      0.291 uA     0.402 uA     +38 %
Mclamp        0.140 uA     0.198 uA     +41 %
============  ===========  ===========  ======

The core moves by channel-length modulation and drain-induced barrier lowering, because Pcore_mirror's drain sits at nbias and Mcore_wide's at pbias. Msink_ss adds more than the core, since its drain sits at VIN less the source-gate voltage of Pss_diode.

Four changes were tried first, as scratch runs not kept in the project:

- Pramp from 4 to 12 um long. The clamp did not change.
- Every core length from 2 to 6 um, with the widths three times larger. The clamp's move with VIN fell from about 60 mV to 17 mV, but the bias start-up at slow_cold and 1.5 V grew from 1.74 us to 9.9 us.
- The same core with Rclamp 140 um long. The clamp spanned 0.766 V to 0.906 V over the three corners and the crossing corners.
- An lv NMOS as the clamp device, which spread further than the hv one.

Three attempts followed.

Attempt 1, cascodes inside the core (scratch runs not kept in the project). Cascodes biased by five Rcore units in each leg lose their headroom with the current. At slow_cold and 1.5 V the operating point settled with the injector on and the core at 10 nA, both legs starved by their cascodes, which is a start-up hazard and not only a convergence one. A cascode gate one diode above nbias in the mirror leg was tried next. With an hv diode Pcore_mirror kept only 47 mV at slow_cold, -40 C and 1.5 V, and the core fell to 0.210 uA against 0.295 uA at 3.6 V. With an lv diode the clamp moved 7 mV from 1.5 V to 3.6 V at slow_cold and -40 C, but the injector, which lifts nbias, could not raise the cascode gate, so a core that is off stays off. With the injector moved to the cascode gate, the regulation deck's operating point still fell into the latched state with ready high and the core off at several of the 20 corner, supply and temperature points, depending on the sizes. Every loop that drew the cascode gate from the core's own current behaved this way.

Attempt 2, a cascode gate outside the loop (signoff sim regulation at the three corners). A long hv PMOS on en_off feeds an lv diode over a long hv diode, and this level drives a cascode of two units on the wide leg and one of one unit on Msink_ss. Rclamp became six units of Rcore and Mclamp 1/3.5 um. The clamp read 0.814 to 0.840 V at typical, 0.774 to 0.803 V at fast_hot and 0.852 to 0.878 V at slow_cold, except at slow_cold, -40 C, 1.5 V and 20 mA. There the operating point failed Newton, gmin stepping and source stepping, and the transient operating point settled with ss at -0.563 V, so regulation_hold read 2773 mV. A scratch rerun of that deck without the wide-leg cascode converged directly. With a cascode of one unit it failed the same way, and with four units or a 50 um feed it stepped and then reached the regulating state. A scratch operating point of the unchanged netlist without the deck's save line converged directly, so the outcome hangs on Newton's path and not on a second state of the circuit.

Attempt 3, kept. The core is left as it was, and only Msink_ss is cascoded, by Ncascode_ss from the same feed. The feed's level is 0.63 to 1.41 V over the corners, so Msink_ss's drain sits 0.14 to 0.60 V up, and the lv device never has more than 0.4 V between its terminals (scratch operating points of the regulation deck). Rclamp is six units of Rcore in series, so its drop is the core's own resistor ratio, and Mclamp is kept at 1/3 um. The clamp now reads as follows (signoff sim regulation, and regulation at the crossing corners of crossings/weitrak_crossings.toml):

==========================  ================  ======
Corner                      ss at the clamp   Row
==========================  ================  ======
typical                     0.810 to 0.855 V  met
slow_cold                   0.846 to 0.892 V  met
fast_hot                    0.772 to 0.819 V  met
slow_devices_fast_passives  0.866 to 0.911 V  missed
fast_devices_slow_passives  0.753 to 0.800 V  met
slow_cold_high_supply       0.846 to 0.892 V  met
fast_hot_low_supply         0.772 to 0.819 V  met
==========================  ================  ======

The 30 mismatch samples at typical, -40 C and 1.5 V give 0.785 to 0.857 V (signoff sim regulation, typical, 30 samples). The clamp still moves 37 to 46 mV from VIN 1.5 V to 3.6 V, because the core's own drift remains and the larger IR term follows it. The spread over the crossing corners is 0.157 V against a window of 0.15 V, so no choice of Mclamp and Rclamp meets them all, and slow_devices_fast_passives stays open at 3.6 V. A cascoded core with a start-up path that always converges would close it.

The mismatch run of the bias bench is sensitive to the new nodes. With the 30 fF route on cascode_gate, 58 of its 60 samples give ready at 1.03 to 1.13 of the final core current, and two (typical, 1.5 V sample 15 and 3.6 V sample 21) stop with a time step too small at the ready edge (signoff sim bias, typical, 30 samples). Three wire loads were tried against it:

- 30 fF on sink_ss_drain. Both samples ran through in scratch runs of the stalled decks, but the signoff run stalled a third sample (3.6 V sample 27), and the regulation deck at slow_cold, -40 C, 1.5 V and 20 mA left its operating point again (ss at -0.515 V). That deck fails the same way on the main-branch netlist when 30 fF is added to ibias_zero, so its operating point hangs on Newton's path there as well (scratch runs, not kept in the project).
- 60 fF on cascode_gate. Every mismatch sample ran, with ready at 1.03 to 1.13 of the final core current, but the bias bench stopped at slow_cold and 3.6 V, at the ready edge (signoff sim bias).
- 10 fF on cascode_gate. The mismatch run, the bias and regulation benches and the crossing corners all ran, but the startup bench stopped at typical and 3.6 V at 12.86 us, again at the ready edge (signoff sim startup, typical).

The 30 fF route is kept, since with it only the two mismatch samples stall. ready_threshold_mismatch stayed open until the injector change of the entry on the start-up injector below. Since then all 60 samples run, with ready at 1.007 to 1.029 of the final core current (.ci/run of 2026-12-25). The stall moves with any small change of the netlist, so the ready edge needs a steadier hold loop rather than another wire load.

The other rows hold. The bias start-up at slow_cold and 1.5 V is 11.36 us and ready rises at 1.01 to 1.17 of the final core current (signoff sim bias at the three corners). The start-up time at slow_cold and 1.5 V grew from 143.1 us to 145.8 us, because Msink_ss at its lower drain voltage gives a slightly smaller ramp current at 1.5 V, and the inrush peaks at 28.8, 33.7 and 40.0 mA at slow_cold, typical and fast_hot (signoff sim startup at the three corners). The ground current at typical fell from 87.3 uA to 85.5 uA (signoff sim quiescent, typical), and the shut-down current is at most 0.10 uA (signoff sim shutdown at the three corners). The wakeup bench at fast_hot and -40 C stops with a time step too small at 4.51 us, as the same deck does on the main-branch netlist (scratch run, not kept in the project).

Start-up injector kicked above VIN as ready rose
------------------------------------------------

With the drawn amplifier, the restart bench stopped with a time step too small at slow_cold and 3.6 V (signoff sim restart, slow_cold), and so did the EN ramp of the enable bench at typical, -40 C and 3.6 V. Both runs stopped as ready rose. The injector Pinject (0.5/100 um) was switched by the nand of en_on and ready_b, and when start_b rose by 3.5 V in about 10 ns, Pinject's channel charge went into start_drive, a node with almost no capacitance. start_drive went to 4.3 V, 0.7 V above VIN, forward-biased Pinject's drain junction and pushed nbias from 0.65 V to 0.80 V through Nstart_push (scratch run of the stalled restart deck). The same schematic with the amplifier drawn as a schematic ran through, so the stall itself depended on Newton's path, but the kick was there in both.

The gating was not needed. Nstart_limit, two units of the core, takes the injector's current once the core runs, so the injector stops by itself. Fix: Pinject's gate is en_off, so it is on whenever EN is high and nothing switches it as ready rises, the nand is removed, start_drive carries a 20 fF wire load, and Nstart_off (1/0.5 um) holds start_drive low while EN is low, because Pinject turning off at EN falling kicked it the same way and stopped the restart bench at slow_cold and 1.5 V. With it the restart bench still stops at typical and 3.6 V as EN falls (signoff sim restart, typical). A weaker Nstart_off of 0.5/2 um ran through that deck and the slow_cold one (scratch runs of the stalled decks), but in the whole signoff run it stopped the start-up bench at typical and 1.5 V, the enable bench at fast_hot and -40 C and two of 60 bias mismatch samples, and four of six stability operating points failed at slow_cold_high_supply (signoff run signoff/weitrak.toml, signoff sim stability at slow_cold_high_supply). The 1/0.5 um device was kept, and the restart rows at typical and 3.6 V stayed open until the step control of the entry on truncation error below. In steady state start_drive sits at 0.14 V, far below nbias, so Nstart_push is off (scratch operating point at slow_cold_high_supply). The stalled restart deck at slow_cold and 3.6 V ran through with the new gate and wire load alone, and the one at 1.5 V once Nstart_off was added (scratch runs). A second effect is that the state with ready latched high and the core off is no longer a solution, because the injector runs whatever ready does. The stability bench's operating point had fallen into that state at slow_cold_high_supply in two of six points, and all six now converge (signoff sim stability at slow_cold_high_supply of crossings/weitrak_crossings.toml). The bias start-up is 11.8 us at slow_cold and 1.5 V, and the start-up time there is 146.3 us (signoff sim bias and startup, slow_cold).

The ibias_zero sink of the bias cell, left without a load when the zero network lost its standing current, is removed with its port.

Operating points that hang on Newton's path
-------------------------------------------

After the changes above, the whole signoff run still found the stability bench's operating point with VOUT near 0 V at slow_cold, 3.3 V, 1 ohm and 20 mA and at 1.5 V and 20 mA (signoff run signoff/weitrak.toml). A scratch rerun of the same deck without its save line converged to the regulating state directly, and so did copies with any one of several nodeset lines removed, while others fell into states that the circuit cannot hold (ss near 0 V with the ramp current flowing). The outcome depends on the path that Newton takes from the guesses, not on a second state of the circuit. The stability and regulation benches therefore check VOUT after the operating point and, where it is more than 0.1 V from 1.2 V, search again from the same guesses with gmin stepping first and then with source stepping. The rows stability_operating_point, headroom_operating_point and regulation_hold still read the state that is used, so a search that ends off the regulating state still fails its row. With the retry every stability row is met at slow_cold (signoff sim stability, slow_cold). Where every search fails, ngspice falls back to a transient operating point, which by default covers only 10 us, so it ended with the soft start barely begun and VOUT near 0 V (four of six stability points at slow_cold_high_supply with the weaker start_drive hold of the entry above). The benches that start from an operating point now let that fallback run 400 us of power-up, long enough for the soft start to finish at every corner, and one of those points then reached 1.2003 V in a scratch rerun of its deck.

Neither the retry nor the fallback rescues every mismatch sample of regulation_mismatch. At slow_cold, -40 C, 1.5 V and 20 mA, 9 of 30 samples fail all three searches, and the transient fallback leaves ss below ground and VOUT far negative. The other 21 give 1.1963 to 1.2028 V (signoff sim regulation, slow_cold, 30 samples, before the fallback was lengthened). With the 400 us fallback the count is the same, nine of 30 (.ci/run of 2026-12-25). The failing sample 1 fails in the same way with the bias and soft-start cells as they were before the sink cascode, and two of four failing samples converged once the soft-start's tracking nodes were given nodesets (scratch reruns, not kept).

The cause was the bench's load. The regulation, PSRR and line-step benches still loaded VOUT with an ideal current sink, which the stability bench had already given up. In the failing samples the sink holds 20 mA with the pass off and pulls VOUT several volts below ground, where fb lies outside the amplifier's input range, so Newton, the stepping searches and the power-up fallback all end there. Fix: these three benches load VOUT with 1.2 V / iload, as the stability bench does. All 30 samples then give 1.1963 to 1.2028 V at slow_cold, -40 C, 1.5 V and 20 mA, and ss lies at 0.827 to 0.889 V (signoff sim regulation, slow_cold, 30 samples).

Truncation error too loose for the switching edges
--------------------------------------------------

After the entries above, the whole signoff run still stopped with a time step too small at two kinds of point: samples 3 and 13 of the enable bench's 30 mismatch samples, at the release of the valid flags, and the restart bench at typical and 3.6 V at 11.285 us, where EN starts to fall (signoff sim enable, typical, 30 samples, and signoff sim restart, typical). ngspice lets a step grow while its estimated truncation error stays within seven times the tolerance (trtol 7), so the steps that reach a fast edge can be long. Four changes of the simulator options were tried on the stalled decks (scratch runs, not kept in the project):

- itl4 50 and 100, more Newton iterations at each time point. The restart deck stopped at the same time.
- maxord 2. The restart deck stopped at the same time.
- chgtol 1e-16 against 1e-14, a lower floor under the charge tolerance. The restart deck and samples 3 and 13 ran through, but in the 30-sample run sample 23 stopped at 70.5 us (signoff sim enable, typical, 30 samples, in a worktree with this option).
- trtol 1. The restart deck and samples 3 and 13 ran through, and so did all 30 samples (signoff sim enable, typical, 30 samples, in a worktree with this option).

Fix: every configuration runs with trtol 1, which holds each step's truncation error within the tolerance itself. The spec check of the whole signoff run took 936 s against 873 s in the run before (.ci/run of 2026-12-25). In the whole signoff run every row of the enable, bias, wakeup, restart and start-up benches is met at every corner and in every mismatch sample (signoff run signoff/weitrak.toml). The EN trip lies at 0.723 to 0.751 V, VIN-valid at 1.333 to 1.380 V and VREF-valid at 0.293 to 0.319 V over the 30 samples. At typical and 3.6 V the restart peaks at 37.9 mA with VOUT at most 1.2005 V, run falls 0.825 us after EN, and VOUT returns to 1.1997 V. At the other five points the worst restart figures are as before (45.9 mA, 1.2009 V, 0.889 us and 1.1986 V).

Line-step zero error read after its opening
-------------------------------------------

The line-step measurement judges Mz's source-gate error from 5 us after each VIN edge on, but it took the largest error over the samples at or after that time. The first of them can lie a whole time step later (0.2 us in the benches), and an error that decays from the edge is largest at 5 us, so the figure came out low. A test deck with a known answer showed it: a 2.1 V rise over 1 us on a gate held 0.8 V under VIN through 1 Mohm, with 18 pF to VIN and 2 pF to ground, leaves an error of 0.16771 V at 5 us, and the measurement read 0.16687 V from the sample at 55.1 us (pytest tests/test_linestep.py, deck tests/cases/linestep_first_order.sp). Fix: the error at exactly 5 us is interpolated from the samples on either side and judged with the rest. The deck then reads 0.16771 V.

On the line-step bench the row's worst point at each corner, 0.1 mA and 0.1 ohm, is unchanged at 0.0972, 0.1265 and 0.0604 V at typical, slow_cold and fast_hot, because its error peaks 6 to 7 us after the rising edge. The 20 mA points read up to 1.5 % higher, for example 0.0609 V against 0.0600 V at typical and 0.1 ohm (signoff sim linestep at the three corners, each run's data read by both versions of the measurement).

Model undershoot a quarter too deep
-----------------------------------

The first fitted model took Rz as a linear conductance, Rf in parallel with Mz at its small-signal value. Its undershoot at typical was 21.0 mV against the transistors' 16.8 mV, an error of 24.8 % against at most 15 % (scratch run of python3 -m weitrak_model bench at typical, not kept). An ac run of both, with a current injected at VOUT at 1 and 20 mA, gave output impedances within 8 % of each other from 100 Hz to 10 MHz, so the difference was large-signal. During the step the pass gate falls about 0.35 V within a microsecond, and Cc drags the zero node down with it, so Mz sees 0.35 V from source to drain and leaves triode, and Rz rises above its small-signal value while the gate swings. Fix: Mz is an EKV channel with forward and reverse charge, as the pass device is, fitted to the same six Rz points. The error fell to 3.9 %. The sensed drive of Mz was fitted as a square root of the load current at first, 57 mV off at worst, and is now a diode of the EKV form fed by a copy of the pass current, 3.4 mV off.

Model operating point at 95 V
-----------------------------

At slow_cold the model's operating point settled with VOUT at 94.9 V and the gate at 133 V, where the pass channel's forward and reverse charge cancel and the amplifier's output current source pushes the gate on without limit (scratch run of the model's step deck at slow_cold, not kept). The amplifier's pull-up and pull-down now fade within a few tens of millivolts of VIN and of ground and push back beyond them, as the output devices would, every exponential in the model is guarded against overflow, and the step deck sets VOUT's starting guess to 1.2 V. The same run then gave 20.8 mV against the transistors' 21.7 mV.

Model fits stopped on garbled data with the wrong error
-------------------------------------------------------

The model bench reports a failed measurement as a MeasureError, which it prints as one line, but several fits stopped on garbled data with other errors. Tests on synthetic data showed it (pytest tests/test_model.py). A negative, zero or missing Rz stopped the zero fit inside scipy ("Initial guess is outside of provided bounds", "Residuals are not finite in the initial point"), and so did a missing Mz level in the sense fit and a negated or missing gm or gds point in the pass fit. The amplifier pole divided by zero when the current at 1 MHz was zero, and came out as NaN when it was missing. The gate capacitance fit returned an answer from a single point, where its two parts are not determined, and stopped with a numpy error on none. Fix: each fit refuses a missing value, and a value at or below zero where it takes a logarithm or a ratio, with a MeasureError that names the fit. The gate capacitance fit needs at least 3 points, and the pole a finite, non-zero current at the test frequency. Data with every value finite, and positive where the fit needs it, are fitted as before, and the model bench runs through with its rows met at the three corners (signoff sim model at typical, slow_cold and fast_hot).

Two garbled inputs were still accepted at first. An Rz table in reversed order was fitted with a worst error of 1006 %, and a static sense sweep in reversed order with 0.40 V, because the fits reported their worst error but refused none (the synthetic data of pytest tests/test_model.py). Each fit now stops the bench where its worst error passes a bound: 25 % for the pass current and gm, 60 % for the pass gds, 20 % for the gate capacitance and for Rz, and 30 mV for Mz's sensed drive. The largest errors met on the design are 10.8 % (pass current), 37.5 % (gds) and 4.3 mV (sense), all at slow_cold, where 20 mA at 0.3 V across the pass is close to triode (signoff sim model at the three corners).

Model operating point with VOUT near 20 V
-----------------------------------------

A test deck with three model instances at 3.3 V and 1.5 V (tests/cases/model_closed_form.sp) settled with VOUT at 19.95 to 19.98 V on the instance loaded by 1 kohm, with the pass at lambda 0.06, both without a VOUT guess and with a guess of 1.2 V (scratch runs, not kept in the project). The pass channel's factor 1 + lambda vsd / (1 + forward / lambda_charge) turns negative once vsd falls below about -1/lambda, 17 V below VIN, and the channel then drives current into a VOUT above VIN. The same expression is in the fit's channel current, where a grid down to vsd = -20 V showed it (pytest tests/test_model.py, then an expected failure). With a guess of 1.3 V the deck reached 1.3014 V, and with lambda 0.01 and no guess 1.3013 V. The fitted lambda is 0.10 to 0.16 per volt (signoff sim model at the three corners), which moves the turn to 6 to 10 V below VIN. Fix: the factor takes the magnitude of vsd, rounded over 10 mV, in the model and in the fit alike, so the channel carries current only from the higher of VIN and VOUT to the lower. The test deck runs at lambda 0.12 and settles at its closed form, and a grid down to vsd = -20 V finds no current against the channel's voltage (pytest tests/test_model.py).

Train steps shorter than the light-load recovery
------------------------------------------------

The first trains held each level for 100 us to 1 ms and judged settling against a band of 1 % (12 mV). At slow_cold and 0.1 ohm, step 278 released the load from 20 to 0.106 mA at 3.27 V and held it for 145 us. The pass was off, the output discharged at 0.108 mV/us, and VOUT still stood at 1.2059 V at the next edge, inside the band, so the step counted as settled. VOUT went on falling to 1.1950 V, 105 us into the following line step (3.27 to 3.31 V), and that step was charged with 11.17 mV of undershoot (scratch run of python3 -m weitrak_model trains, 300 steps a train, not kept in the project). Fix: each level is held for 400 us to 1.2 ms, and settling is judged against 1 mV. Every step now settles within its time, the slowest being the release from 20 to 0.1 mA at 2.63 V with 321.9 us at slow_cold (make trains).

Level shift taken for a ringing extremum
----------------------------------------

The first count of extrema split VOUT at its crossings of the settled level from the edge on. Where the settled levels before and after a step differ by more than the 1 mV threshold, the first excursion was the shift itself. At fast_hot and 0.1 ohm, the 20 to 0.803 mA step at 2.75 V moved the settled level by 1.16 mV, and the ratio of its 14.9 mV overshoot to that shift read as a growth of 12.8 between successive extrema (scratch run of python3 -m weitrak_model trains, 20 steps a train). Extrema are now counted from where VOUT leaves the level it held by more than the threshold, and the decay is read from the largest extremum on. The same step now gives two extrema and a decay of 0.157. A test with a 1 mV shift (tests/test_trains.py) holds it.

Model line step at 20 mA
------------------------

At 20 mA the fitted model gives 2.2 to 2.6 times less dip than the transistors after VIN falls from 3.6 to 1.5 V in 1 us, with 3.48 mV against 8.88 mV at 0.1 ohm and 4.10 mV against 10.72 mV at 1 ohm at typical, and 3.33 mV against 7.23 mV and 3.95 mV against 9.54 mV at fast_hot. At slow_cold the model's rise after VIN rises is 8.29 and 9.83 mV against 4.50 and 4.33 mV. At 0.1 mA the two agree within 1.7 mV (signoff sim linestep at the three corners, against scratch runs of the same stimulus on the model fitted by make trains, not kept in the project). The model's gate capacitance refers to VIN and VOUT only, so its gate follows a falling VIN at once, while the transistors' gate also sees the amplifier's output devices. Whether that is the cause was not checked. With that fit the line deviations of the trains were good to about a factor of 2.6 at heavy load.

Two changes followed. The pass device's fit now also takes two sweeps of VIN from 1.4 to 3.7 V under a held source-gate voltage (the 1 mA and 20 mA levels), as a line step moves it, and the reverse charge has a drain factor of its own, which softens the knee into saturation. At typical the transistors' current at the 20 mA level falls 2.44 mA from 2.4 V to 0.3 V across the pass, which the first fit gave as 1.20 mA and the new one as 2.41 mA (scratch fits on the pass deck's data at typical, not kept). The model bench now runs the line step at 20 mA and 1 ohm on both and prints it. The dip after VIN falls is still 4.88 mV against 10.72 mV at typical, 4.43 mV against 9.54 mV at fast_hot and 7.98 mV against 10.40 mV at slow_cold (make trains at commit 7d06717, its model bench). The transistors' pass gate lags VIN by 68 mV during the fall at typical and the model's by 20 mV. Ammeters in the gate wire of a scratch copy of the top level, on the transistor line step at typical (not kept), show the cause. While VIN falls, the amplifier's PMOS mirror node falls about 0.19 V behind it (mirror source-gate voltage 0.80 V before the edge, 0.61 V at its end), so the output stage stops answering fb: with fb 4.6 mV low at the end of the edge the amplifier gives +0.14 uA into the gate where its transconductance asks for -3.6 uA, and the gate is left to the Miller and wiring charge. The model's amplifier keeps its transconductance through the edge and pulls the gate down at once. A small-signal run of the amplifier alone shows nothing of this (a coupling from VIN of 0.13 pF at 10 kHz rising to about 1 pF near 1 MHz), because the collapse is large-signal. The model carries no mirror node, so the line step gates nothing, and the model's line figures stay low by up to a factor of 2.2 at heavy load.

Start-up limiter that slowed the bias start
-------------------------------------------

At ff, -40 C and 3.6 V with slow passives the bias start-up injector stays on after the core has settled. Its source, a 0.5/100 um hv PMOS with VIN across it, carries more than the two core units of its limiter, so start_drive stands at 1.12 V, 0.57 V above nbias (signoff sim of crossings/weitrak_crossings.toml bias at fast_cold_slow_passives, a crossing that make crossings now runs). Eight core units in the limiter held the follower off there, but at slow_cold and 1.5 V, where the injector carries least, they took its current while the core was still small, and bias_startup grew from 11.8 us to 26.3 us against 20 us (signoff sim bias, slow_cold). Four core units kept the follower 0.42 V or more below its source at every corner and crossing with bias_startup at 16.6 us, but in the whole signoff run the line-step bench at slow_cold and 20 mA and the model bench's line deck at slow_cold then failed their operating points with a time step too small in the transient fallback (clean-clone CI run of 680221e). The limiter is back at two units, and the finding stays open. The bias bench prints start_margin_v, nbias less start_drive, so the crossing run shows it.
