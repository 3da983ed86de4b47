# Weitrak

Weitrak is a low-dropout linear regulator hard macro for the IHP SG13G2 process. It delivers 1.2 V at 0.1 to 20 mA from a 1.5 to 3.6 V supply into an off-chip 1 uF capacitor. A symmetrical current-mirror OTA drives a PMOS pass device, and the loop is compensated by a tracking zero whose resistor follows the load current. EN low cuts every current path. EN high starts a PTAT bias, waits until VIN and the 0.5 V reference are valid, and brings VOUT up along a soft-start ramp with bounded inrush and no overshoot.

```
             VIN ──────────┬────────────────────────┬──────────────────┐
                           │                        │                  │
   EN ──► weitrak_enable ──┼─ en_on, run ──► weitrak_bias              │
   VREF ─►  (EN, VIN and   │                  │ PTAT currents          │
            VREF valid)    │                  ▼                        │
                           │      weitrak_softstart ── ss ──┐          │
                           │                                ▼          │
   VREF ───────────────────┼──────────────────► weitrak_amplifier     │
                           │                          │ gate           │
                           │           weitrak_zero ──┤                │
                           │           (Cc, Rf, Mz)   ▼                │
                           └──────────────────► weitrak_pass ◄─────────┘
                                                      │
                                             VOUT ────┴──► weitrak_divider ── fb ──► amplifier
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply | 1.5 to 3.6 V |
| VOUT | output | 1.2 V, 0.1 to 20 mA, 1 uF off-chip with 0.1 to 1 ohm ESR |
| GND | supply | ground |
| EN | input | 1.1 V or more runs the regulator, 0.4 V or less shuts it down, at any VIN |
| VREF | input | 0.5 V reference, 10 kohm source impedance |

## Blocks

| Cell | Source | Function |
|---|---|---|
| weitrak_enable | cells/weitrak_enable.sch | EN detector, VIN-valid and VREF-valid comparators, run gating |
| weitrak_bias | cells/weitrak_bias.sch | Weak-inversion PTAT bias over rppd with its start-up injector, ready detector and a cascoded soft-start sink |
| weitrak_softstart | cells/weitrak_softstart.sch | Ramp current into cap_cmim, start filter, clamp, discharge while EN is low and output tracking while run is low |
| weitrak_amplifier | cells/weitrak_amplifier.sch | Current-mirror OTA with lv input pair and soft-start input |
| weitrak_zero | cells/weitrak_zero.sch | Cc with Rf across Mz, Mz biased from a copy of the pass gate |
| weitrak_pass | cells/weitrak_pass.sch | hv PMOS pass device, 4000/0.5 um, and its run-gated pull-up |
| weitrak_divider | cells/weitrak_divider.sch | rppd divider, 1.2 V to 0.5 V |
| weitrak | spice/weitrak.spice | Top cell (hand-written SPICE) |

The leaf cells are drawn by hand in xschem. Netlists are built from the schematics by make and are not committed.

## Results

Every figure in the tables below comes from the signoff run in `.ci/run` on a clean clone of commit a93ae6d (`signoff run signoff/weitrak.toml`, signoff 1.6c). Each row is simulated on the transistors in ngspice with the kit's corner models, weitrak_amplifier and weitrak_zero as their extracted layout (parasitic capacitance) and the other five cells as their schematic netlists, with three exceptions: model_agreement compares the behavioural model with those transistors, and pass_headroom and pass_gate_capacitance read the schematic of weitrak_pass in the model bench. [doc/datasheet.rst](doc/datasheet.rst) gives every row with its least, typical and greatest value and its source. The corners are typical (tt, 25 C, 3.3 V), slow_cold (ss, res and cap wcs, -40 C) and fast_hot (ff, res and cap bcs, 85 C), each with the VIN, load, ESR and temperature points that its row lists. The run ends in SIGNOFF PASS, and the CI run took 1197 s.

| Row | Limit | Worst | Where |
|---|---|---|---|
| function_typical, VOUT after start-up | 1.176 to 1.224 V | 1.1998 V | typical |
| function_corners | 1.176 to 1.224 V | 1.1996 V | fast_hot |
| regulation, over load, VIN, process and temperature | 1.176 to 1.224 V | 1.1995 to 1.2009 V | fast_hot, 0.1 mA, 85 C, 3.6 V |
| regulation_mismatch, 30 samples | at least 1.17 V | 1.1963 to 1.2028 V | slow_cold, 1.5 V, 20 mA, -40 C |
| phase_margin | at least 45 deg | 58.7 deg | typical, 1 mA, 0.1 ohm |
| load_undershoot, 1 to 20 mA | at most 80 mV | 21.8 mV | slow_cold, 1.5 V, 0.1 ohm |
| load_overshoot, 20 to 1 mA | at most 80 mV | 23.7 mV | slow_cold, 1.5 V, 0.1 ohm |
| startup_time, to 2 %, 20 mA, nominal devices (fails over mismatch, below) | at most 150 us | 146.4 us | slow_cold, 1.5 V |
| startup_inrush, 60 ohm load | at most 60 mA | 40.0 mA | fast_hot, 3.6 V |
| startup_overshoot, every start-up case | at most 1.23 V | 1.2021 V | slow_cold, 1.5 V |
| bias_startup | at most 20 us | 11.8 us | slow_cold, 1.5 V |
| shutdown_current, EN at 0.4 V | at most 2 uA | 0.100 uA | fast_hot, 85 C, 3.6 V |
| ground_current, 0.1 mA | at most 100 uA | 86.0 uA | typical |
| psrr_10k, 10 mA | at least 40 dB | 54.4 dB | slow_cold |
| model_agreement, model against transistors, undershoot of the 1 to 20 mA step | at most 15 % | 3.77 % | fast_hot, 0.1 ohm |

startup_time holds for nominal devices. Over mismatch at slow_cold, 1.5 V and 20 mA it fails, with 130 to 171 us in 10 samples against 150 us. The figure comes from transistor runs made for the design review on the circuits of a93ae6d, which this revision keeps unchanged, and is given there under S1. Their record does not say whether the two drawn cells were simulated from their schematics or their extraction. The ramp current comes from small weak-inversion mirrors and spreads with mismatch. No configuration in signoff/ runs the start-up over mismatch, so the miss stands in signoff/pending.

The start-up, late-reference and restart rows use a resistive load (60 ohm at 20 mA, 12 kohm at 0.1 mA). A 20 mA current sink draws more inrush (32.0 mA against 26.8 mA with 60 ohm at slow_cold, from the same design review runs, given there under S14).

The project's own rows guard the repairs of the design review, the wake-up sequence and the benches themselves. Their worst figures in the same run:

| Row | Limit | Worst | Where |
|---|---|---|---|
| zero_tracking, Mz's step 5 and 50 us after each load edge | at least 0.8 | 0.934 | fast_hot, 0.1 ohm |
| zero_tau | 20 to 50 us | 22.2 to 38.7 us | fast_hot, slow_cold |
| line_deviation, VIN 1.5 to 3.6 V and back | at most 80 mV | 10.7 mV | typical, 20 mA, 1 ohm |
| line_zero_reference, from 5 us after each VIN edge | at most 0.15 V | 0.126 V | slow_cold, 0.1 mA, 0.1 ohm |
| amplifier_gm | at least 500 uS | 521.3 uS | slow_cold |
| amplifier_headroom, 1.5 V, 20 and 33 mA | at least 48 dB | 56.9 dB | slow_cold, 33 mA |
| pair_headroom | at least 0.12 V | 0.594 V | fast_hot, 20 mA, 85 C, 3.6 V |
| ramp_clamp | 0.75 to 0.9 V | 0.772 to 0.892 V | slow_cold, 0.1 mA, -40 C, 3.6 V |
| ramp_clamp_mismatch, 30 samples | 0.75 to 0.9 V | 0.788 to 0.851 V | typical, -40 C, 1.5 V |
| chain_gate_limit | at most 3.3 V | 1.114 V | slow_cold, 20 mA |
| chain_sink_headroom | at least 0.15 V | 0.385 V | slow_cold, 20 mA |
| ready_threshold, and 60 mismatch samples | 0.4 to 1.2 of the final current | 1.004 to 1.029 | typical, 3.6 V |
| enable_trip_low and enable_trip_high | 0.4 to 1.1 V | 0.725 to 0.804 V | slow_cold, -40 C |
| enable_trip_mismatch, 30 samples, VIN 1.5 V | 0.4 to 1.1 V | 0.723 to 0.751 V | typical |
| enable_trip_supply, from VIN 1.5 V to 3.6 V | at most 0.1 V | 15.2 mV | slow_cold, 85 C |
| supply_valid_threshold, and 30 mismatch samples | 1.3 to 1.5 V | 1.333 to 1.380 V | typical |
| reference_valid_threshold, and 30 mismatch samples | 0.2 to 0.5 V | 0.259 to 0.361 V | fast_hot, 85 C |
| shutdown_current_low_supply, EN 0.4 V, VIN 1.5 V | at most 2 uA | 0.051 uA | fast_hot, 85 C |
| restart_inrush, EN low for 1 to 100 us, 60 ohm and 12 kohm loads | at most 60 mA | 45.9 mA | fast_hot, 1.5 V |
| restart_overshoot and restart_recovery | at most 1.23 V, at least 1.176 V | 1.2009 V, 1.1986 V | fast_hot 3.6 V, slow_cold 1.5 V |
| enable_off_delay, EN falling to run low | at most 5 us | 0.889 us | fast_hot, 3.6 V |
| pass_headroom, source-drain voltage for 33 mA with the gate at ground | at most 300 mV | 125.9 mV | slow_cold, 1.5 V |
| pass_gate_capacitance, largest over 0.1 to 20 mA | at most 11 pF | 7.96 pF | slow_cold |
| regulation_hold, stability, load-step and line-step operating points | 1.176 to 1.224 V, at most 2 mV of drift | 1.1992 to 1.2009 V, 0.011 mV | fast_hot |

The locked limits now ask for the phase margin at 0.1, 1, 3, 10 and 20 mA at both 1.5 V and 3.6 V, and three rows hold the operating points of the small-signal and quiescent benches. Their figures come from the clean-clone CI run of d794f86 (SIGNOFF PASS on every configuration, 1142 s, 121.8 CPU minutes), on the same circuits as the run above:

| Row | Limit | Worst | Where |
|---|---|---|---|
| phase_margin, 60 points | at least 45 deg | 57.1 deg | fast_hot, 3 mA, 1.5 V, 0.1 ohm |
| stability_hold, 100 us from the loop-gain operating point | at most 2 mV | 0.005 mV | typical, 20 mA, 3.6 V, 1 ohm |
| psrr_hold | at most 2 mV | 0.003 mV | slow_cold |
| quiescent_hold | at most 2 mV | 0.005 mV | typical |
| stability_operating_point, 60 points | 1.176 to 1.224 V | 1.1995 to 1.2009 V | fast_hot |
| chain_sink_headroom and chain_gate_limit, 60 points | at least 0.15 V, at most 3.3 V | 0.385 V, 1.144 V | slow_cold |

Every deck bench prints fallback_ops, the number of operating points that ngspice reached only through its transient fallback. In the same run they were: bias 2 of 66 runs, enable 3 of 36, regulation 8 of 84, restart 1 of 6, stability 5 of 66, startup 3 of 9 and wakeup 3 of 6, and none in the amplifier, line-step, load-step, model, PSRR, quiescent, shutdown and tracking benches. The bias, enable, start-up and wake-up benches start from the shut-down state, which the fallback's short transient keeps. The benches that start from regulation hold their result with the hold rows above and regulation_hold.

The ground current is judged at the typical corner only, as the specification states it. At fast_hot, where the PTAT bias is highest, the quiescent bench gives 122.1 uA (signoff sim quiescent, fast_hot).

What is not met or not built stands in signoff/pending, which CI prints: startup_time over mismatch (above), the ramp clamp at one crossing corner (0.9107 V against 0.9 V at slow_devices_fast_passives, 85 C and 3.6 V), the kit's antenna deck on weitrak_zero (design review, S5), the load-transient accelerator and the divider trim. No configuration in signoff/ runs the first three cases. The crossings are recorded in doc/crossings.rst.

## Layout

weitrak_amplifier and weitrak_zero are drawn, each by one KLayout script that places the kit's PCells at hand-chosen coordinates (layout/weitrak_amplifier.py and layout/weitrak_zero.py); `make gds` writes their GDS under build/gds. The other five cells are schematics.

In weitrak_amplifier the 1:4 lv NMOS mirrors are two rows of twelve 20/2 um units, with the fb and reference sides in opposite halves of each row and a dummy at each end. The input pair is one row of 30/0.5 um units (Mfb and Mref four each, Mss five) in a mirror-symmetric order between two dummies, in its own n-well tied to common_source. The hv PMOS output mirror is two rows of eight 20/2 um units in ABBA order with dummies. Substrate ties run along both NMOS rows, and n-well ties along the PMOS rows.

In weitrak_zero the Cc array is a 4 x 4 array of cap_cmim units, each with its own bottom plate strapped to its neighbours under one TopMetal1 sheet, over one n-well at VIN that also carries Rf, Rb and Cf, so every capacitance on Mz's gate refers to VIN.

![weitrak_amplifier layout](doc/weitrak_amplifier_layout.png)

![weitrak_zero layout](doc/weitrak_zero_layout.png)

The pictures are made from the GDS by doc/plot_layout.py. Each cell has its own configuration, and its layout key in signoff/weitrak.toml makes every row of the regulator simulate its extraction.

| Figure | weitrak_amplifier | weitrak_zero | Run |
|---|---|---|---|
| Area | 8509 um2 | 95,414 um2 | `.ci/run` of 2026-12-25, each cell's configuration |
| Extracted wiring capacitance | 487 fF | 1413 fF | the same run |
| DRC (kit deck with latch-up rules), LVS, extraction | clean | clean | SIGNOFF PASS in `.ci/run` of 2026-12-25 |
| LU.b and wide-metal spacings, own script | clean | clean | make rules in the same run |
| Cell row | drawn_gm, 521.3 uS at slow_cold | drawn_tracking, 0.934 at fast_hot | the same run |

## Behavioural model

model/weitrak.va is a continuous-time Verilog-A model of the macro with its five pins. It carries the output pole (the pass device's transconductance and output conductance against the load), the tracking zero (Rz against load, with the fast path through Cf and the slow sensed path through Rb), the amplifier's transconductance, output resistance, pole and slew currents, and the pass device's dropout. The command bench `model` (weitrak_model/, decks in tb/model/) fits its parameters at each corner from block decks that signoff's netlists feed, the drawn cells as their extraction, and then runs the model and the transistors through the same 1 to 20 mA step. doc/datasheet.rst gives its equations, its fitted figures and the step of both.

## Tracking zero

Cf (6 pF) carries the pass gate's step to Mz at once, and Rb (1.4 Mohm of rhigh and 3.2 Mohm of rppd) brings the sensed level in with a time constant of 22 to 39 us, so the zero follows the output pole within a few microseconds of a load step without waiting for the main loop. The chain has no standing current. The rows zero_tracking, zero_tau, line_deviation and line_zero_reference above hold it.

## Use

```
make          # netlists, then every bench at the typical corner, printing its figures
make gds      # the drawn cells' GDS from their KLayout scripts
make model    # the behavioural model, model/weitrak.va, compiled by OpenVAF
make rules    # LU.b and wide-metal spacings on the drawn cells
make crossings  # each block's shortest bench at the crossing corners, outside CI
make trains   # the model fitted at the three corners and its long line and load trains, outside CI
make datasheet  # datasheet plots and figure table from the signoff run that make test leaves
make test     # pytest on the measurement code, then signoff run on every configuration
```

`.ci/run` installs what it needs and runs `make test`.

The flow needs ngspice, xschem, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command installed on the build machine. `signoff` judges every row against signoff/weitrak.limits.toml. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

The measurement code in weitrak_measure/ (phase margin from the Tian loop break, undershoot, overshoot, settling, peak current and peak voltage) needs only numpy. The model bench in weitrak_model/ fits the behavioural model's parameters with scipy, and the datasheet plots are drawn with matplotlib. OpenVAF compiles the model.

## Documents

- doc/datasheet.rst, the datasheet: pins, operating conditions, every figure with the netlist it comes from, plots and layouts.
- doc/design_review.rst, the findings of the plan's reviews and what covers each.
- doc/failures.rst, each design failure met so far, with its cause and fix.
- doc/crossings.rst, the runs at the corners that the three signoff corners leave out.
- doc/trains.rst, the long line and load trains on the behavioural model.
