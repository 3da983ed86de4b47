Line and load trains
====================

The behavioural model runs long trains of random line and load steps at each signoff corner, where the transistor benches take one step each. The trains run outside CI, with `make trains`. The target fits the model at typical, slow_cold and fast_hot with the model bench (`signoff sim signoff/weitrak.toml model`), then runs `python3 -m weitrak_model trains`, which drives six trains, one for each corner and ESR, each in its own ngspice run on one thread and at most three at once. Every run folder is kept under build/trains.

Bench
-----

The deck tb/model/train.sp places the fitted model (the corner's `weitrak_fitted` card) with VIN from its source through 0.05 ohm, EN at 1.1 V through 1 kohm, VREF at 0.5 V through 10 kohm, the 1 uF output capacitor with its ESR, and a current sink as the load. The corner's temperature and simulator options come from the header of the corner's fit. The script writes train.spice beside the deck, with the PWL sources for VIN and the load, the ESR and the stop time.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Steps in each train
     - 200, load and line steps in turn, a load step first
   * - Load levels
     - 0.1 to 20 mA, a quarter of them on either end of the range and the rest log-uniform
   * - VIN levels
     - 1.5 to 3.6 V, a quarter of them on either end of the range and the rest uniform
   * - Edges
     - 1 us for both kinds, as in the load-step row and the line-step bench
   * - Time between edges
     - 400 us to 1.2 ms, uniform in whole nanoseconds
   * - Start
     - 200 us at the first levels, from the operating point
   * - Seeds
     - 4101 for the 0.1 ohm trains and 4102 for the 1 ohm trains (numpy.random.default_rng), so each corner takes the same two sequences
   * - Simulated time
     - 157.26 ms (seed 4101) and 159.45 ms (seed 4102), with the time step held to 0.2 us

Each run folder holds the sequence (sequence.csv), the sources (train.spice), the ngspice log, VOUT at every time point (train.dat) and the figures of every step (steps.csv). build/trains/summary.csv gathers the trains, and build/trains/trains.log names the worst step of each kind with its time and levels.

Measurement
-----------

A step lasts from its edge to the next edge. Its levels are the mean of VOUT over the last 10 us before its own edge (the level held) and before the next edge (the settled level).

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - Undershoot, overshoot
     - Lowest and highest VOUT in the step, from the level held, as the load-step row measures them
   * - Deviation
     - Largest distance of VOUT from the settled level, as the line-step row measures it
   * - Error
     - Largest distance of VOUT from 1.2 V
   * - Settling time
     - From the edge until VOUT stays within 1 mV of the settled level
   * - Extrema
     - Excursions about the settled level that exceed 1 mV, counted from where VOUT leaves the level held by more than 1 mV, so one extremum means no ringing
   * - Decay
     - Largest ratio of two successive extrema, from the largest on

A step fails when VOUT is still outside the 1 mV band within the last 10 us before the next edge, or when its extrema do not die out (three growing in a row, or one starting in the last quarter of the step). The command also fails when ngspice reports an error or exits with one, when the data are missing or garbled, or when a train ends short of its stop time. tests/test_trains.py checks each figure and each failure on signals with known answers.

Limits
------

The specification holds its rows on the transistors. The trains hold the model to the same numbers, to show that random levels and sequences find no case that the single-step benches miss.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Steps held to it
   * - load_undershoot, load_overshoot
     - at most 80 mV
     - Load steps with both levels within 1 to 20 mA, 21 of the 100 load steps in the 0.1 ohm trains and 32 in the 1 ohm trains. Steps from or to a lower load lie outside the row and are reported without a verdict.
   * - line_deviation
     - at most 80 mV
     - Every line step. The row's step is 1.5 V to 3.6 V and back at 0.1 and 20 mA, and every train step lies within it with the same 1 us edge, at any load.
   * - regulation
     - 1.176 to 1.224 V
     - The settled level of every step

Results
-------

Every row is met by every train, every step settles within its time, and no ringing lasts (make trains at commit 7eb33d8, 73 s in all, with each train's ngspice run under 10 s). The model bench in the same run matches the transistors' 1 to 20 mA undershoot within 4.10 to 4.35 %.

.. list-table::
   :header-rows: 1

   * - Train
     - Row load steps, undershoot and overshoot
     - All load steps, undershoot and overshoot
     - Line deviation
     - Settled levels
     - Longest settling
     - Most extrema, largest decay
     - ngspice run
   * - typical, 0.1 ohm
     - 15.45 mV, 15.98 mV
     - 18.49 mV, 18.52 mV
     - 3.47 mV
     - 1.19964 to 1.20036 V
     - 243.2 us
     - 2, 0.335
     - 8.1 s
   * - typical, 1 ohm
     - 13.47 mV, 13.25 mV
     - 17.42 mV, 14.73 mV
     - 3.62 mV
     - 1.19964 to 1.20036 V
     - 202.2 us
     - 2, 0.350
     - 8.5 s
   * - slow_cold, 0.1 ohm
     - 18.06 mV, 18.40 mV
     - 22.08 mV, 23.24 mV
     - 7.48 mV
     - 1.19974 to 1.20016 V
     - 321.9 us
     - 2, 0.361
     - 9.8 s
   * - slow_cold, 1 ohm
     - 15.62 mV, 16.41 mV
     - 20.65 mV, 18.86 mV
     - 7.81 mV
     - 1.19974 to 1.20016 V
     - 267.7 us
     - 2, 0.434
     - 9.2 s
   * - fast_hot, 0.1 ohm
     - 14.82 mV, 15.09 mV
     - 18.29 mV, 17.71 mV
     - 3.32 mV
     - 1.19926 to 1.20083 V
     - 203.2 us
     - 2, 0.259
     - 7.7 s
   * - fast_hot, 1 ohm
     - 12.99 mV, 12.69 mV
     - 17.30 mV, 13.98 mV
     - 3.35 mV
     - 1.19926 to 1.20083 V
     - 164.6 us
     - 2, 0.254
     - 8.4 s

The worst steps are at slow_cold. The largest undershoot, 22.08 mV, follows step 164 of the 0.1 ohm train at 128.81 ms (0.161 to 20 mA at 2.08 V), and the largest overshoot, 23.24 mV, follows step 52 at 43.32 ms (20 to 0.127 mA at 1.5 V), which is also the largest error from 1.2 V (22.98 mV). The largest line deviation, 7.81 mV, follows step 189 of the 1 ohm train at 151.04 ms (1.5 to 3.54 V at 10.1 mA).

Settling is slowest after a release to light load. The pass is then off, and only the load and the divider discharge the output capacitor, at about 0.1 mV/us at 0.1 mA, so the 20 to 0.1 mA step at 2.63 V (step 4 of the 0.1 ohm train at 3.08 ms) takes 321.9 us at slow_cold. After such a release VOUT also falls below its settled level before the loop takes hold, by at most 4.03 mV at typical, 6.49 mV at slow_cold (20 to 0.4 mA at 1.5 V, 78 us after the edge) and 2.94 mV at fast_hot, as read from the data of the same run. For this reason each step lasts at least 400 us (doc/failures.rst, entry on the train steps). Line steps settle within 14.7 us.

Model against the transistors
-----------------------------

The model is fitted to the blocks and compared with the transistors on the load step alone. The line step was compared in scratch runs of the line-step stimulus on the fitted model (not kept in the project) against the transistor bench (signoff sim linestep at the three corners). The table gives the worst deviation of the two edges.

.. list-table::
   :header-rows: 1

   * - Corner, load
     - Transistors, 0.1 ohm and 1 ohm
     - Model, 0.1 ohm and 1 ohm
   * - typical, 0.1 mA
     - 1.57 mV, 1.64 mV
     - 1.23 mV, 1.71 mV
   * - typical, 20 mA
     - 8.88 mV, 10.72 mV
     - 3.81 mV, 4.19 mV
   * - slow_cold, 0.1 mA
     - 1.97 mV, 1.99 mV
     - 2.66 mV, 3.67 mV
   * - slow_cold, 20 mA
     - 8.85 mV, 10.40 mV
     - 8.29 mV, 9.83 mV
   * - fast_hot, 0.1 mA
     - 1.01 mV, 1.08 mV
     - 0.92 mV, 1.31 mV
   * - fast_hot, 20 mA
     - 7.23 mV, 9.54 mV
     - 3.77 mV, 3.98 mV

At 0.1 mA the two agree within 1.7 mV. At 20 mA the transistors' worst point is the dip after VIN falls, which the model gives 2.2 to 2.6 times too small at typical and fast_hot, while at slow_cold the model's rise after VIN rises is about twice the transistors'. The line deviations of the trains are therefore good to about a factor of 2.6 at heavy load. The transistors' own line-step bench reads 10.72 mV at most, far below the 80 mV limit.

Open
----

The model's line step at 20 mA does not follow the transistors (entry in doc/failures.rst). At slow_cold the fit puts the pass device's drain resistance on its lower bound of 0.001 ohm, with an error of 37.5 % in the fitted output conductance (model bench in the same run), and the trains at that corner run on that fit. The trains run on the model alone, at the three signoff corners and with no mismatch.
