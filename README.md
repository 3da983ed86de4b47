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

Every figure below comes from the signoff run of 2026-12-24 (`signoff run signoff/weitrak.toml`, signoff 1.6c), simulated from the schematic netlists in ngspice with the kit's corner models. Nothing is drawn or extracted yet. The corners are typical (tt, 25 C, 3.3 V), slow_cold (ss, res and cap wcs, -40 C) and fast_hot (ff, res and cap bcs, 85 C), each with the VIN, load, ESR and temperature points that its row lists.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| function_typical, VOUT after start-up | 1.176 to 1.224 V | 1.1997 V | typical | schematic |
| function_corners | 1.176 to 1.224 V | 1.1994 V | fast_hot | schematic |
| regulation, over load, VIN, process and temperature | 1.176 to 1.224 V | 1.2013 V (least 1.1992 V) | fast_hot, 0.1 mA, 85 C, 3.6 V | schematic |
| regulation_mismatch, 30 samples | at least 1.17 V | 1.1937 V | slow_cold, 1.5 V, 20 mA, -40 C | schematic |
| phase_margin | at least 45 deg | 54.0 deg | fast_hot, 0.1 mA, 0.1 ohm | schematic |
| load_undershoot, 1 to 20 mA | at most 80 mV | 20.8 mV | fast_hot, 1.5 V, 0.1 ohm | schematic |
| load_overshoot, 20 to 1 mA | at most 80 mV | 24.1 mV | fast_hot, 1.5 V, 0.1 ohm | schematic |
| startup_time, to 2 %, 20 mA | at most 150 us | 126.9 us | slow_cold, 1.5 V | schematic |
| startup_inrush | at most 60 mA | 45.5 mA | fast_hot, 3.6 V | schematic |
| startup_overshoot, every start-up case | at most 1.23 V | 1.2039 V | fast_hot, 3.6 V | schematic |
| bias_startup | at most 20 us | 1.74 us | slow_cold, 1.5 V | schematic |
| shutdown_current, EN at 0.4 V | at most 2 uA | 0.088 uA | fast_hot, 85 C, 3.6 V | schematic |
| ground_current, 0.1 mA | at most 100 uA | 84.3 uA | typical | schematic |
| psrr_10k, 10 mA | at least 40 dB | 53.0 dB | slow_cold | schematic |
| model_agreement | at most 15 % | not measured | | the model is not built yet |

The project's own rows guard the wake-up sequence and the benches themselves.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| regulation_hold, drift after the operating point | at most 2 mV | 0.005 mV | typical, -40 C, 1.5 V | schematic |
| late_reference_inrush, VREF 200 us after EN | at most 60 mA | 43.8 mA | fast_hot, 3.6 V | schematic |
| late_reference_overshoot | at most 1.23 V | 1.1999 V | slow_cold, 3.6 V | schematic |
| supply_ramp_overshoot, EN tied to VIN rising at 2 mV/us | at most 1.23 V | 1.2037 V | typical, 3.6 V | schematic |

The ground current is judged at the typical corner only, as the specification states it. The same bench gives 47.8 uA at slow_cold and 113.6 uA at fast_hot, where the PTAT bias is highest (signoff sim quiescent at each corner).

The run ends in SIGNOFF OPEN. What is not met or not built yet stands in signoff/pending, which CI prints: the behavioural model and its bench, the layout of weitrak_zero, the planted faults and the crossing runs.

## Layout

weitrak_amplifier is drawn by layout/weitrak_amplifier.py, which places the kit's PCells and wires them by hand; `make gds` writes build/gds/weitrak_amplifier.gds. The 1:4 lv NMOS mirrors are two rows of twelve 20/2 um units, with the fb and reference sides in opposite halves of each row and a dummy at each end. The input pair is one row of 30/0.5 um units (Mfb and Mref four each, Mss five) in a mirror-symmetric order between two dummies, in its own n-well tied to common_source. The hv PMOS output mirror is two rows of eight 20/2 um units in ABBA order with dummies. Substrate ties run along both NMOS rows, and n-well ties along the PMOS rows.

![weitrak_amplifier layout](doc/weitrak_amplifier_layout.png)

The picture is made from the GDS by doc/plot_layout.py. signoff/weitrak_amplifier.toml checks the cell on its own, and its layout key in signoff/weitrak.toml makes every row of the regulator simulate the extraction.

| Figure | Value | Run |
|---|---|---|
| Area | 8509 um2 | signoff run signoff/weitrak_amplifier.toml |
| Extracted wiring capacitance | 487 fF | signoff run signoff/weitrak_amplifier.toml |
| DRC (kit deck with latch-up rules), LVS | clean | signoff run signoff/weitrak_amplifier.toml |
| LU.b and wide-metal spacings, own script | clean | make rules |
| drawn_gm, transconductance of the extracted cell | 521.3 uS at slow_cold | signoff run signoff/weitrak_amplifier.toml |

With the layout key in place, these rows of the regulator were rerun on the extracted amplifier (signoff sim BENCH at slow_cold and fast_hot, the ground current at typical). The other blocks are still schematics.

| Row | Limit | slow_cold | fast_hot |
|---|---|---|---|
| amplifier_gm | at least 500 uS | 521.3 uS | 903.9 uS |
| amplifier_headroom | at least 48 dB | 56.8 dB | 57.9 dB |
| phase_margin | at least 45 deg | 61.9 deg | 56.7 deg |
| regulation | 1.176 to 1.224 V | 1.1995 to 1.2006 V | 1.1995 to 1.2009 V |
| regulation_mismatch, 30 samples | at least 1.17 V | 1.1965 V | |
| load_undershoot | at most 80 mV | 19.1 mV | 17.8 mV |
| load_overshoot | at most 80 mV | 22.6 mV | 20.1 mV |
| startup_time | at most 150 us | 126.2 us | 63.1 us |
| startup_inrush | at most 60 mA | 31.2 mA | 48.3 mA |
| psrr_10k | at least 40 dB | 53.8 dB | |
| ground_current, typical | at most 100 uA | 87.3 uA at typical | |

## Tracking zero

weitrak_zero is drawn by layout/weitrak_zero.py (`make gds` builds build/gds/weitrak_zero.gds), and every row of signoff/weitrak.toml simulates its extraction. Its own configuration, signoff/weitrak_zero.toml, passes DRC, LVS and its row drawn_tracking (worst 0.935 at fast_hot) in `signoff run signoff/weitrak_zero.toml`. The cell measures 95,414 um2, most of it the 4 x 4 Cc array. doc/weitrak_zero_layout.png is drawn from the GDS by doc/plot_layout.py.

![weitrak_zero](doc/weitrak_zero_layout.png)

Cf (6 pF) carries the pass gate's step to Mz at once, and Rb (1.4 Mohm of rhigh and 3.2 Mohm of rppd) brings the sensed level in with a time constant of about 30 us. Every capacitance on Mz's gate refers to VIN. The figures below come from the extraction (signoff sim BENCH --corner CORNER).

| Row | Limit | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| zero_tracking, Mz's step 5 and 50 us after each load edge | at least 0.8 | 0.968 | 1.011 | 0.935 |
| zero_tau | 20 to 50 us | 29.5 us | 38.7 us | 22.2 us |
| line_deviation, VIN 1.5 to 3.6 V and back | at most 80 mV | 13.0 mV | 27.3 mV | 11.5 mV |
| line_zero_reference, from 5 us after each VIN edge | at most 0.15 V | 0.101 V | 0.138 V | 0.060 V |
| phase_margin | at least 45 deg | 60.5 deg | 60.3 deg | 60.5 deg |
| load_undershoot | at most 80 mV | not run | 23.8 mV | 21.2 mV |
| load_overshoot | at most 80 mV | not run | 25.9 mV | 22.6 mV |

## Use

```
make          # netlists, then every bench at the typical corner, printing its figures
make gds      # the drawn cells' GDS from their KLayout scripts
make rules    # LU.b and wide-metal spacings on the drawn cells
make test     # pytest on the measurement code, then signoff run on every configuration
```

`.ci/run` installs what it needs and runs `make test`.

The flow needs ngspice, xschem, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, and `signoff`, the sign-off command installed on the build machine. `signoff` judges every row against signoff/weitrak.limits.toml. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

The measurement code in weitrak_measure/ (phase margin from the Tian loop break, undershoot, overshoot, settling, peak current and peak voltage) needs only numpy, so scipy is not installed.

## Documents

- doc/design_review.rst, the findings of the plan's reviews and what covers each.
- doc/failures.rst, each design failure met so far, with its cause and fix.
- doc/crossings.rst, the runs at the corners that the three signoff corners leave out.
