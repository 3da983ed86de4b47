Weitrak datasheet
=================

Weitrak is a low-dropout linear regulator hard macro for the IHP SG13G2 process. It delivers 1.2 V at 0.1 to 20 mA from a 1.5 to 3.6 V supply into an off-chip 1 uF capacitor. A symmetrical current-mirror OTA drives an hv PMOS pass device, and the loop is compensated by a tracking zero whose MOS resistor follows the load current through a small capacitor from the pass gate. EN low cuts every current path. EN high starts the bias, waits until VIN and the 0.5 V reference are valid, and brings VOUT up along a soft-start ramp with bounded inrush and no overshoot.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VIN
     - supply
     - 1.5 to 3.6 V, feeds the pass device and every block
   * - VOUT
     - output
     - 1.2 V to the load and the off-chip capacitor
   * - GND
     - supply
     - ground
   * - EN
     - input
     - high runs the regulator, low shuts it down
   * - VREF
     - input
     - 0.5 V reference, taken by transistor gates only

The top cell is the hand-written subcircuit in spice/weitrak.spice (``.subckt weitrak VIN VOUT GND EN VREF``). Its xschem symbol, cells/weitrak.sym, places the macro in a schematic once the project's cells folder is on xschem's library path (XSCHEM_USER_LIBRARY_PATH, which the kit's xschemrc appends). An instance netlists as

.. code-block:: text

   x1 VIN VOUT GND EN VREF weitrak

and the netlist gains an ``.include`` of spice/weitrak.spice, whose pin order the symbol follows. That file holds only the top level, so a simulation must also include the seven leaf cells, for example the schematic netlists that ``make netlists`` writes to build/netlist. The benches receive them from signoff, with the extraction in place of the drawn cells.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typical
     - Max
     - Unit
   * - VIN
     - 1.5
     - 3.3
     - 3.6
     - V
   * - Load current
     - 0.1
     -
     - 20
     - mA
   * - Output capacitor, off chip
     -
     - 1
     -
     - uF
   * - Output capacitor ESR
     - 0.1
     -
     - 1
     - ohm
   * - Temperature
     - -40
     - 25
     - 85
     - C
   * - EN high
     - 1.1
     -
     - VIN
     - V
   * - EN low
     -
     -
     - 0.4
     - V
   * - VREF
     -
     - 0.5
     -
     - V
   * - VREF source impedance
     -
     - 10
     -
     - kohm

The EN levels hold at any VIN in the range. The benches drive EN through 1 kohm, VREF through 10 kohm and VIN through 0.05 ohm, with 1 us edges where they step.

Characteristics
---------------

The tables below give every row of the sign-off with the least and greatest value over its corners, its load, supply, ESR and temperature points and, where the row has them, its mismatch samples. A row without mismatch samples holds for nominal devices. The typical column holds the value at the typical corner, or the range there where the row has several points. The corners are typical (tt, 25 C, 3.3 V), slow_cold (ss with slow resistors and capacitors, -40 C, 1.5 V) and fast_hot (ff with fast resistors and capacitors, 85 C, 3.6 V), and a row that names its own VIN, temperature or load points runs every one of them at each corner.

The source column names the netlist that the row's bench simulated. weitrak_amplifier and weitrak_zero are simulated from their extracted layout (capacitance only) in every bench that contains them, and the other five cells from their schematics with junction areas and estimated wire loads. signoff's own table and values.csv label every row as schematic, so the source is read from the cells that each run deck instantiates and the netlists that its run folder received.

The row model_agreement compares the behavioural model with the transistors (see Behavioural model below), and its source is both.

.. include:: datasheet_figures.rst

startup_time holds for nominal devices. Over mismatch at slow_cold, 1.5 V and 20 mA it fails, with 130 to 171 us in 10 samples against 150 us. The figure comes from transistor runs made for the design review on the circuits of a93ae6d, which this revision keeps unchanged, and is given there under S1. Their record does not say whether the two drawn cells were simulated from their schematics or their extraction. The ramp current comes from small weak-inversion mirrors and spreads with mismatch. No configuration in signoff/ runs the start-up over mismatch, and the miss stands in signoff/pending.

The start-up, late-reference and restart rows use a resistive load (60 ohm at 20 mA, 12 kohm at 0.1 mA). A 20 mA current sink draws more inrush (32.0 mA against 26.8 mA with 60 ohm at slow_cold, from the same design review runs, given there under S14).

Plots
-----

The plots are drawn by doc/plot_datasheet.py from the data files that the benches write into the signoff run folders, and each names its run under the axes. ``make datasheet`` redraws them, together with the tables above, after ``make test`` has left a signoff run in build/signoff/weitrak. It also reruns the PSRR bench at the three corners (signoff sim psrr, into build/datasheet/psrr) for the curves of supply rejection. DATASHEET_RUN sets the words that name the signoff run. The committed pictures and tables come from the signoff run of the clean-clone CI run on commit a93ae6d and from a signoff sim psrr run on the same circuits.

Load step
~~~~~~~~~

.. figure:: weitrak_loadstep.png

   Load step from 1 to 20 mA at 20 us and back at 150 us, 1 us edges, VIN 1.5 V, ESR 0.1 ohm (signoff run, loadstep bench).

This case gives the largest undershoot and overshoot of the load_undershoot and load_overshoot rows, both at slow_cold.

Line step
~~~~~~~~~

.. figure:: weitrak_linestep.png

   VIN from 1.5 to 3.6 V at 50 us and back at 350 us, 1 us edges, 20 mA resistive load, ESR 1 ohm (signoff run, linestep bench).

Start-up
~~~~~~~~

.. figure:: weitrak_startup.png

   EN rising at 10 us, 20 mA resistive load, ESR 0.1 ohm, each corner at its own VIN (signoff run, startup bench, main case).

The input current contains the load current, which grows with VOUT because the load is resistive, and the charge of the output capacitor along the soft-start ramp. At slow_cold the ramp starts later and rises more slowly, and this case gives the worst figure of the startup_time row with nominal devices.

Loop gain
~~~~~~~~~

.. figure:: weitrak_loop_gain.png

   Loop gain from the Tian loop break in the feedback wire, typical corner, ESR 0.1 ohm, at 0.1, 1 and 20 mA (signoff run, stability bench).

The phase margins and crossover frequencies in the legend are computed from the same data by weitrak_measure, the code that measures the phase_margin row. The phase of T is drawn as it leaves 0 deg at low frequency, so the margin is its distance above -180 deg at the crossover.

Supply rejection
~~~~~~~~~~~~~~~~

.. figure:: weitrak_psrr.png

   Rejection from VIN to VOUT at 10 mA, ESR 0.1 ohm, each corner at its own VIN (signoff sim psrr at typical, slow_cold and fast_hot). The cross marks the stretch limit of the psrr_10k row.

Tracking-zero resistance
~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: weitrak_zero_load.png

   Rz of the tracking zero at 0.1, 0.3, 1, 3, 10 and 20 mA, each corner at its own VIN, from the small-signal admittance of the zero node with the pass gate held (signoff run, model bench, zero deck).

Rf sets Rz at light load. Above about 1 mA Mz's conductance takes over, and Rz falls about as the square root of the load.

Layout
------

weitrak_amplifier and weitrak_zero are drawn by script from the kit's PCells. The other five cells are schematics. The figures below come from each drawn cell's own configuration in the clean-clone CI run on a93ae6d, which passed DRC with the latch-up rules, LVS and extraction.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Extracted wiring capacitance
   * - weitrak_amplifier
     - 8509 um2
     - 487 fF
   * - weitrak_zero
     - 95,414 um2
     - 1413 fF

.. figure:: weitrak_amplifier_layout.png
   :width: 450px

   weitrak_amplifier, drawn from build/gds by doc/plot_layout.py.

.. figure:: weitrak_zero_layout.png
   :width: 450px

   weitrak_zero, drawn from build/gds by doc/plot_layout.py.

Logic
-----

The specification asks for no clocked logic. The only logic in the macro is the wake-up gating. It must work from VIN before VOUT exists and up to 3.6 V, where the kit's 1.2 V standard cells cannot, so it is built of static hv transistors inside weitrak_enable. run is a four-input NAND of the signals below followed by a driver, and run_b is its complement.

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - Asserted when
   * - en_on
     - EN detector, weitrak_enable
     - EN is above the detector's trip (en_off is its complement)
   * - ready
     - weitrak_bias
     - the bias core current has settled near its final value
   * - vin_ok
     - VIN-valid comparator, weitrak_enable
     - VIN is above the VIN-valid threshold
   * - vref_ok
     - VREF-valid detector, weitrak_enable
     - VREF is above the VREF-valid threshold

While run is low, the pull-up in weitrak_pass holds the pass gate at VIN and the soft-start ramp follows the output, so a late reference or a restart begins the ramp from the level VOUT has. The thresholds are the enable_trip, supply_valid, reference_valid and ready_threshold rows above.

The planted fault tests/faults/run_without_vin_valid.patch feeds en_on to the two gate inputs that take vin_ok, so run no longer waits for VIN-valid. ``signoff run`` applies it and reruns the row run_below_valid_supply, which must then fail. In the clean-clone CI run on a93ae6d it did, with run reaching 100 % of VIN at VIN 1.25 V (fast_hot, -40 C). The same run caught the pass device ten times too wide with a gate capacitance of 65.1 to 66.1 pF against at most 11 pF.

Behavioural model
-----------------

model/weitrak.va is a Verilog-A model of the macro with the same pins (VIN, VOUT, GND, EN, VREF). ``make model`` compiles it with OpenVAF into build/model/weitrak.osdi. It is continuous-time and has no event functions, so it runs in ngspice's transient, operating point and small-signal analyses alike, and it is fast enough for the long line and load trains. The output capacitor and its ESR stay outside the model, as on the board.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
     - Parameters from
   * - Divider
     - two resistors from VOUT, ratio and total resistance
     - amplifier deck, dc
   * - Amplifier
     - gm times the fb error through one pole, limited by tanh to the pull-up and pull-down currents, which vanish within a few tens of millivolts of either rail; output resistance to the gate's resting level
     - amplifier deck, gate held at the 1 mA level through an ammeter
   * - Pass device
     - EKV channel with forward and reverse charge, an output conductance that falls as the channel inverts, and a drain resistance; gate charge to VIN growing with inversion, Miller capacitance to VOUT
     - pass deck, gate sweep at 1.2 V out, headroom sweep with the gate at ground, gm, gds and the gate capacitances at 0.1, 1, 5 and 20 mA
   * - Tracking zero
     - Cc from the gate to the zero node, Rz to VIN as Rf in parallel with Mz, an EKV channel that leaves triode when a fast gate step drags the zero node
     - zero deck, Rz and Cc from the zero node's admittance at six loads
   * - Mz's gate
     - Cf to the pass gate, the rest of its capacitance to VIN, and Rb to the level of the sensing chain, a diode fed by a copy of the pass current
     - zero deck, Mz's gate admittance and its response to the pass gate at 10 Hz and 1 MHz, and a static sweep
   * - EN
     - a smooth switch at 0.75 V that turns the amplifier off and pulls the gate to VIN
     - not fitted, the middle of the EN window

The command bench ``model`` (weitrak_model, run by ``signoff run`` at every corner) simulates the block decks in tb/model with the netlists that signoff hands it, so the amplifier and the zero are their extraction. It fits the parameters, writes them to parameters.spice and parameters.csv in its run folder, and then runs the model and the transistors through the same load step from 1 to 20 mA and back with 0.1 ohm of ESR. The row model_agreement holds the difference in undershoot to 15 %. Two rows of the project hold the fitted pass device to its budget, pass_headroom and pass_gate_capacitance, and the planted fault tests/faults/pass_width_tenfold.patch (a pass device ten times too wide) must make the second fail.

.. include:: datasheet_model.rst

.. figure:: weitrak_model_step.png

   The model bench's load step at each corner, transistors and model (signoff run, model bench).

The load step agrees within a few percent at every corner. The line step at 20 mA does not: the model gives the dip after VIN falls about half as deep as the transistors, because the transistor amplifier's mirror node lags a falling VIN and its output stops answering fb during the edge, which the model does not carry (doc/failures.rst, entry on the model's line step). The row model_agreement judges the load step alone, and the line figures above gate nothing. The long line and load trains on the model, outside CI, are in doc/trains.rst.

The model starts from its operating point. It does not contain the soft start, the bias and wake-up timing or the quiescent current, and its parameters hold at the VIN of the corner where they were fitted. A model card is used in ngspice as

.. code-block:: text

   .model weitrak_fitted weitrak gm=785.7u ...
   nregulator vin vout 0 en vref weitrak_fitted

with the line ``osdi 'build/model/weitrak.osdi'`` in the run folder's .spiceinit.
