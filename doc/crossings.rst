Crossings
=========

The three signoff corners pair slow devices with cold and slow passives, and fast devices with hot and fast passives. The crossings below take the combinations that they leave out. They run outside CI, with `make crossings`, which runs each block's shortest bench once at each crossing corner from crossings/weitrak_crossings.toml and keeps every run folder under build/crossings.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Resistors, capacitors
     - VIN
     - Temperature
   * - slow_cold
     - ss
     - wcs
     - row's points
     - -40 C
   * - fast_hot_low_supply
     - ff
     - bcs
     - 1.5 V
     - 85 C
   * - slow_cold_high_supply
     - ss
     - wcs
     - 3.6 V
     - -40 C
   * - fast_devices_slow_passives
     - ff
     - wcs
     - 1.5 V
     - 85 C
   * - slow_devices_fast_passives
     - ss
     - bcs
     - 1.5 V
     - -40 C

A row that lists its own VIN or temperature points keeps them at every corner, so slow_cold and slow_cold_high_supply give the same figure wherever a row sets VIN itself.

The benches are regulation, stability, loadstep, amplifier, tracking, bias, wakeup, enable, restart and shutdown, so every block is run: the amplifier (amplifier, stability), the zero (tracking, stability, loadstep), the pass device and divider (regulation), the bias cell (bias), the soft-start (regulation, restart) and the enable cell (enable, wakeup, shutdown). The start-up and line-step benches are left out as the longest. Every row was simulated on the extraction of weitrak_amplifier and weitrak_zero and on the schematics of the other cells.

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Design
     - Result
   * - 1, 50 bench runs, 29 min
     - the stability bench with a resistive load, before the soft-start sink was cascoded
     - 12 runs with a row missed or not measured: ramp_clamp missed at four corners (0.9045 V at slow_cold and slow_cold_high_supply, 0.9212 V at slow_devices_fast_passives, 0.7389 V at fast_devices_slow_passives); restart stopped with a time step too small at 3.6 V at slow_cold, slow_cold_high_supply, fast_devices_slow_passives and slow_devices_fast_passives; enable stopped at -40 C at fast_devices_slow_passives and slow_devices_fast_passives; bias stopped at 3.6 V at slow_devices_fast_passives; the stability operating point failed at slow_cold_high_supply, 1 ohm, 1 mA.
   * - 2, 50 bench runs, 30 min
     - the cascoded soft-start sink and the injector that is on whenever EN is high
     - 3 runs with a row missed: ramp_clamp 0.9107 V at slow_devices_fast_passives, 85 C, 3.6 V; stability_operating_point and headroom_operating_point at slow_cold and slow_cold_high_supply, where the operating point at 1.5 V and 20 mA, and at 3.3 V, 1 ohm and 20 mA, settled with VOUT near 0 V. Every transient ran to its end.
   * - 3, stability bench only, stopped after three corners
     - as run 2, with the start_drive hold made weaker (0.5/2 um) and the operating point searched again by gmin stepping and then source stepping where Newton's path ends off the regulating state
     - slow_cold and fast_hot_low_supply met every row. At slow_cold_high_supply four of six points found no operating point, and the transient fallback of 10 us left VOUT near 0 V, so the Tian data never crossed unity and the rows gave no value.
   * - 4, stability bench only, 8 runs at each corner
     - the final design: the 1/0.5 um start_drive hold, the operating-point retry and the 400 us power-up fallback
     - every stability row met at all five corners. The lowest phase margin is 57.97 deg at slow_devices_fast_passives, 0.1 ohm and 1 mA.
   * - 5, 50 bench runs, 33 min
     - as run 4, with the regulation bench loaded by 1.2 V / iload and every simulation at trtol 1
     - 1 run with a row missed: ramp_clamp 0.9107 V at slow_devices_fast_passives, 85 C, 3.6 V (4 of its 8 points above 0.9 V). Every other row met at all five corners, and every transient ran to its end. The lowest phase margin is 57.97 deg at slow_devices_fast_passives, 0.1 ohm and 1 mA, the highest restart peak 45.9 mA at fast_hot_low_supply, and ss at the clamp spans 0.7534 V (fast_devices_slow_passives, 85 C, 1.5 V) to 0.9107 V.

Open at the crossings
---------------------

ramp_clamp misses at slow_devices_fast_passives, 85 C and 3.6 V, with 0.9107 V against at most 0.9 V (runs 2 and 5). The clamp moves 37 to 46 mV between VIN 1.5 V and 3.6 V because the core current still rises with VIN, and its spread over all the corners is 0.157 V against a window of 0.15 V. The three attempts made on it are in doc/failures.rst, and the row is in signoff/pending.

The start-up and line-step benches were not run at the crossings, and neither were the mismatch rows. Run 5 is on the final design.

