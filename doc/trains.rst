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

Every row is met by every train, every step settles within its time, and no ringing lasts (make trains at commit 7d06717, 108 s in all, with each train's ngspice run under 10 s). The model bench in the same run matches the transistors' 1 to 20 mA undershoot within 2.71 to 3.77 %.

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
     - 15.52 mV, 16.06 mV
     - 18.55 mV, 19.39 mV
     - 3.62 mV
     - 1.19962 to 1.20036 V
     - 243.8 us
     - 2, 0.335
     - 9.0 s
   * - typical, 1 ohm
     - 13.52 mV, 13.30 mV
     - 17.47 mV, 15.45 mV
     - 3.69 mV
     - 1.19962 to 1.20036 V
     - 202.5 us
     - 2, 0.350
     - 9.9 s
   * - slow_cold, 0.1 ohm
     - 19.15 mV, 19.71 mV
     - 22.73 mV, 23.45 mV
     - 6.16 mV
     - 1.19974 to 1.20016 V
     - 331.5 us
     - 2, 0.377
     - 9.2 s
   * - slow_cold, 1 ohm
     - 16.06 mV, 17.05 mV
     - 20.91 mV, 19.05 mV
     - 6.81 mV
     - 1.19974 to 1.20016 V
     - 279.6 us
     - 2, 0.451
     - 9.5 s
   * - fast_hot, 0.1 ohm
     - 14.89 mV, 15.18 mV
     - 18.35 mV, 18.33 mV
     - 3.42 mV
     - 1.19923 to 1.20083 V
     - 204.0 us
     - 2, 0.259
     - 9.7 s
   * - fast_hot, 1 ohm
     - 13.06 mV, 12.76 mV
     - 17.36 mV, 14.49 mV
     - 3.42 mV
     - 1.19923 to 1.20083 V
     - 165.1 us
     - 2, 0.254
     - 9.6 s

The worst steps are at slow_cold. The largest undershoot, 22.73 mV, follows step 164 of the 0.1 ohm train at 128.81 ms (0.161 to 20 mA at 2.08 V), and the largest overshoot, 23.45 mV, follows step 52 at 43.32 ms (20 to 0.127 mA at 1.5 V), which is also the largest error from 1.2 V (23.19 mV). The largest line deviation, 6.81 mV, follows step 189 of the 1 ohm train at 151.04 ms (1.5 to 3.54 V at 10.1 mA).

Settling is slowest after a release to light load. The pass is then off, and only the load and the divider discharge the output capacitor, at about 0.1 mV/us at 0.1 mA, so the 20 to 0.1 mA step at 2.63 V (step 4 of the 0.1 ohm train at 3.08 ms) takes 331.5 us at slow_cold. For this reason each step lasts at least 400 us (doc/failures.rst, entry on the train steps). Line steps settle within 14.1 us.

Model against the transistors
-----------------------------

The model bench runs the model and the transistors through the load step that model_agreement judges, and through the line step of the line-step bench at 20 mA and 1 ohm, VIN from 1.5 to 3.6 V and back with 1 us edges. The line step gates nothing. The figures below come from the model bench in the same run (build/trains/fit).

.. list-table::
   :header-rows: 1

   * - Corner
     - Load step undershoot, transistors and model
     - Line step deviation, transistors and model
   * - typical
     - 16.80 mV, 16.19 mV
     - 10.72 mV, 4.88 mV
   * - slow_cold
     - 21.73 mV, 21.14 mV
     - 10.40 mV, 7.98 mV
   * - fast_hot
     - 16.23 mV, 15.62 mV
     - 9.54 mV, 4.43 mV

The load step agrees within 4 %. The line step does not: the transistors' worst point is the dip after VIN falls, which the model gives 2.2 times too small at typical and fast_hot and 1.3 times too small at slow_cold. During the 1 us fall of VIN the transistors' pass gate lags VIN by up to 68 mV at typical, and the model's by 20 mV (the pass source-gate voltage in line_transistors.dat and line_model.dat of the model bench at typical, from a signoff sim model run on the same commit), because the amplifier's mirror node lags VIN and its output stops answering fb for the length of the edge, which the model does not carry (doc/failures.rst). The line deviations of the trains are therefore low by up to a factor of 2.2 at heavy load. The transistors' own line-step bench reads 10.72 mV at most, far below the 80 mV limit.

Open
----

The model's line step at 20 mA does not follow the transistors (entry in doc/failures.rst). At slow_cold and fast_hot the fit puts the pass device's drain resistance on its lower bound of 0.001 ohm, and at slow_cold the fitted output conductance is 55.6 % off at worst (model bench in the same run), so the trains at that corner run on that fit. The trains run on the model alone, at the three signoff corners and with no mismatch.
