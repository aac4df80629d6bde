# Kinvo

Kinvo is a 2.4 GHz class-C LC VCO hard macro in SKY130 for the frequency synthesizer of a
wireless microcontroller. It contains the oscillator, its bias, its wake-up sequencer and this
datasheet. It powers down to leakage and wakes to a qualified clock within 500 ns.

An nfet_01v8 cross-coupled pair drives a centre-tapped 2 nH coil (outside the macro). Its gates
are fed through coupling MIMs and held below the tank common mode by resistors to VGB, and a MIM
holds the common source, so each device conducts in narrow pulses near the peaks. Fixed MIMs, a
3-bit switched MIM bank and an inversion-mode varactor pair tune the tank. A rectifying detector
with a latched comparator tells the sequencer when the tank swings, and the sequencer asserts
READY after a hold of four reference cycles.

```
 VDDA ── coil centre tap                      CODE[2:0] ── bank drivers
          TANKP ══╤══ coil ══╤══ TANKN
  fixed MIM + 3-bit bank ────┤  varactor pair (MIM-coupled, gate at VVARB, S/D at VTUNE)
  pair: M1 gate ← Cc ← TANKN, M2 gate ← Cc ← TANKP, gates ← Rb ← VGB
          common source ─ Ctail ─ VSS,  cascoded tail mirror ← IBIAS
  TANKP/N ─ Cc ─ self-biased inverter buffers ─ CKP (prescaler input), CKN (matched load)
  TANKP/N ─ rectifier ─ latched comparator (clocked by CLK_REF) ─ DET
  EN, CLK_REF ─ sequencer ─ BIAS_EN, DET_CLK_EN, READY, TIMEOUT
```

## Results

The figures come from the CI run of 2026-12-25, the `.ci/run` on a clean clone with an empty HOME
on an 8-core host of AMD EPYC (Zen 1, 2 GHz) (`signoff run` of `signoff/kinvo.toml`,
`signoff/core.toml` and `signoff/core_rc.toml`). In it kinvo_core is simulated from its layout,
extracted by Magic with capacitance only and with its parallel fingers merged, while the
detector, the buffers and the bench parts stay schematic and the digital wrapper is
co-simulated from its RTL. signoff labels such rows "on the schematic" because some of their
cells are. The rows of `signoff/core_rc.toml` use Magic's resistance extraction of the core
alone. Each entry is the worst over tt, ss_cold, ss_hot and ff_hot (and 8 or 30 mismatch samples
at tt where the row has them), with its corner. Every row at every corner is in doc/datasheet.rst.
The variant column gives the transformer-decoupled variant's worst figure on its drawn core's
extraction: "(CI)" from the same CI run's `signoff/kinvo_tx.toml`, `signoff/core_tx.toml` and
`signoff/core_tx_rc.toml`, "(full)" from its full sign-off `make signoff-tx` of 2026-12-25 (section
Transformer-decoupled variant). "not run" marks a bench that the variant's configurations do not
have; the detector and the bank are the base design's, unchanged.

| row | limit | figure | status | variant |
|---|---|---|---|---|
| tune_low, lowest frequency within VTUNE 0.2 to 1.6 V | at most 2380 MHz | 2324.3 MHz, ss_cold | met | 2067.0 MHz, ss_cold (CI) |
| tune_high, highest frequency | at least 2500 MHz | 2576.7 MHz, ss_hot | met | 2537.8 MHz, ss_hot (CI) |
| tune_overlap, adjacent codes | at least 20 MHz | 66.6 MHz, ff_hot | met | 222.8 MHz, ss_hot (CI) |
| amplitude, single-ended peak | at least 0.4 V | 0.561 V, ss_hot | met | 0.464 V, ss_hot (CI) |
| startup, seed to 90% amplitude | at most 500 ns | 64.5 ns, ss_hot | met | 64.3 ns, ss_hot (CI) |
| wake_time, enable to READY | at most 500 ns | 282.3 ns, ss_cold | met | 282.25 ns, ss_cold (full) |
| wake_freq, frequency at READY against final | at most 0.1% | 0.024%, ss_hot | met | 0.0042%, tt (full) |
| wake_time_mismatch | at most 500 ns | 282.2 ns, tt | met | 282.2 ns, tt (full) |
| wake_freq_mismatch | at most 0.1% | 0.020%, tt | met | 0.0057%, tt (full) |
| function_tt, CKP frequency | 2380 to 2500 MHz | 2463.4 MHz | met | 2433.9 MHz (full) |
| function, CKP frequency | 2380 to 2500 MHz | 2410.5 to 2463.4 MHz | met | 2428.5 to 2433.9 MHz (full) |
| supply_current | at most 14 mA | 8.72 mA, tt | met | 6.38 mA, tt (full) |
| powerdown_current | at most 2 uA | 0.041 uA, ff_hot | met | 0.043 uA, ff_hot (full) |
| pushing | at most 40 MHz/V | 9.7 MHz/V, ss_hot | met | 4.24 MHz/V, ff_hot (full) |
| pushing_vvarb_tracking (own row), VVARB following VDDA by 0.2 V/V | at most 40 MHz/V | 28.5 MHz/V, ss_cold | met | 24.5 MHz/V at 0.1 V/V, ff_hot (full) |
| buffer_loop, phase margin | at least 60 deg | 71.3 deg, ss_cold | met | 71.3 deg, ss_cold (full) |
| det_threshold_mismatch (own row), 30 samples | at most 0.36 V | 0.300 V, tt | met | shared detector, not rerun |
| model_freq, model against the extracted core, VTUNE 0.9 V, worst code | at most 1% | 0.105%, tt | met | not built, pending |
| model_freq_ends (own row), codes 0, 4 and 7 at VTUNE 0.2 and 1.6 V | at most 1% | 0.528%, ff_hot | met | not built |
| model_kvco (own row), KVCO at VTUNE 0.9 V on the fitted code | at most 10% | 8.70%, ss_hot | met | not built |
| bank_msb_step (own row), step from code 3 to 4 over the mean step, tt | 0.8 to 1.2 | 1.006 | met | shared bank, not rerun |
| wake_time_early_enable and wake_freq_early_enable (own rows), EN 1 ns before an edge, tt | 500 ns, 0.1% | 252.1 ns, 0.019% | met | not run |
| rewake_stale_det, rewake_time and rewake_after_swing (own rows), second enable after one cut with DET set, tt | DET at least 0.9 V, at most 500 ns, at least 125 ns | 1.8 V, 274.3 ns, 232.6 ns | met | not run |
| logic_bench, failed checks of the sequencer bench (RTL) | 0 | 0 | met | 0 (full) |
| logic_reset, unknown outputs after reset in Icarus (RTL) | 0 | 0 | met | 0 (full) |
| logic_routed (own row), failed checks of the logic bench on the routed netlist | 0 | 0 | met | not run |
| flow_violations, routing and antenna (OpenROAD, sky130hd) | 0 | 0 | met | 0 (full) |
| flow_setup and flow_hold, worst slack, slow and fast, 5% derate | at least 0 ns | 3.762 and 0.156 ns | met | 3.762 and 0.156 ns (full) |
| core_amplitude (signoff/core.toml), fingers merged | at least 0.4 V | 0.561 V, ss_hot | met | the mode bench's 0.464 V, ss_hot (CI) |
| tank_q_code0 and tank_q_code7 (own rows, signoff/core_rc.toml) | at least 50 | 63.7 and 51.7 | met | 70.0 and 44.0, missed (CI, signoff/core_tx_rc.toml) |
| startup_margin_low and startup_margin_high (own rows, signoff/core_rc.toml) | at least 1.8 | 1.91 and 2.93 | met | 1.72, missed, and 2.82 (CI, signoff/core_tx_rc.toml) |
| antenna_violations (own row), Magic's antenna check of the core | 0 | 0 | met | 0 (CI, signoff/core_tx.toml) |
| phase_noise at 1 MHz, estimate from .noise (stretch) | at most -112 dBc/Hz | -125.8 dBc/Hz, tt | met, estimate | -126.4 dBc/Hz, tt, estimate (full) |
| classc_gain (stretch) | at least 2 dB | 0.16 dB, ss_cold | missed | 0.30 dB, ss_cold, missed (full) |

The four planted faults are caught in the same run: det_sink_gate (powerdown_current, 67.3 uA),
bank_bit2_unit (bank_msb_step, -0.347), seq_hold_short (logic_bench, 38 failures) and
pair_gate_caps (LVS of signoff/core.toml). bank_bit2_unit leaves one bit-2 MIM out a side in the
schematic and the layout alike. A run of the model bench at tt on a copy of the project with it
(`signoff sim`) gave the model's bank capacitance of code 4 as 0.457 pF against 0.682 pF.

Against the CI run of the same day before these changes, READY comes one reference edge later
(282.2 against 251.1 ns at tt), because the comparator clock now passes a clock-gate cell and
takes its first decision on edge 3. wake_freq is now the larger of the error against the run's
own end and against the settled frequency of a kicked run at the same code, which sits about
0.015 to 0.024% above the wake run, so it reads 0.015 to 0.024% where it read 0.0004 to 0.0042%.
The amp bench ends at 120 ns instead of 150 ns and reads at most 0.5% less amplitude. The
detector lost its two clock-gating devices, and the same 30 mismatch seeds now give other
thresholds (worst 0.300 against 0.309 V). The model
is fitted from supplies inside the range and its varactor from the large-signal branch, so
model_freq moved from 0.159 to 0.105%.

The supply current is also judged on the schematic core by `make
supply-schematic`, which runs the wake bench at tt with `--schematic`. That netlist has no wire
loads on the drawn blocks, because they were removed when the core was extracted. It gave
8.61 mA (run of 2026-12-24 on this machine).

The redraw made the centring capacitance floating, which takes its 1.9 pF per side out of the
tank's common-mode capacitance. The common-mode resonance itself was not simulated. At tt the amp, push,
classc and pn benches moved as follows, first drawn core (CI run of 2026-12-23) against redrawn
core (first CI run of 2026-12-24, amp runs of 150 ns): least amplitude
0.638 to 0.661 V, pushing 10.2 to 5.0 MHz/V, class-C gain 0.80 to 0.33 dB and the phase-noise
estimate -125.3 to -125.8 dBc/Hz. The class-C gain is 0.33, 0.16, 0.39 and 0.54 dB at tt,
ss_cold, ss_hot and ff_hot on the redrawn core. The row is a stretch row and stays missed: the
triode limit at the current peak and the tail headroom at start-up cap the swing at 1.62 V, and
the tail mirror's cascode holds the common source even without the tail MIMs, so the reference is
itself partly class-C. Three recorded attempts and the analysis are in doc/design_notes.rst,
section Class-C operating point. How much of the fall comes from the floating centring
capacitance and how much from the redrawn pair was not separated. The phase noise figure is an
estimate from the stationary noise of the operating point (.noise) with the transient amplitude,
not a periodic noise analysis.

Outside CI, each block's shortest bench was run once at five corner crossings (fast and hot at
low supply, and slow or fast devices against the opposite res and cap corners at both temperature
ends) with `make crossings`, last on 2026-12-24 after the changes of the CI run above. Every block worked and no
row was missed there. The table is in
doc/design_notes.rst, section Corner crossings.

## Transformer-decoupled variant

A variant that widens the tuning range replaces the coil by a centre-tapped transformer (2 nH
secondary with Q = 10, 1 nH primary with Q = 8, k = 0.7, outside the macro) and moves the
varactor pair from the tank to the primary, with no coupling MIMs or gate resistors. Its core,
kinvo_core_tx, holds the base design's pair, tail and bank unchanged and a varactor of 370 fingers
of 2.5 um and L = 0.8 um a side (`spice/kinvo_var_tx.sp`), and is drawn (section Transformer
core). It takes VVARB at 1.2 V through the primary's centre tap and 70 uA of IBIAS, because its
tank has the higher impedance at the top of the band. The datasheet's section on the variant
gives its ports, figures and modes.

CI runs the variant's short rows in `signoff/kinvo_tx.toml`, with the specification's limits
where they apply and the project's own rows on the rest, on the drawn core's capacitance-only
extraction with the fingers merged, and its drawn core's rows in `signoff/core_tx.toml` and
`signoff/core_tx_rc.toml`. The figures are from the CI run of 2026-12-25 (section Build and
test):

| row | limit | figure | status |
|---|---|---|---|
| tune_low, tune_high, tune_overlap | at most 2380, at least 2500, at least 20 MHz | 2067.0 MHz (ss_cold), 2537.8 MHz (ss_hot), 222.8 MHz (ss_hot) | met |
| tune_range_ratio (own row), range over the base design's, tt | at least 1.3 | 1.340 (640.2 against 477.6 MHz, both at a 9.7 ps step) | met |
| amplitude, startup (mode bench, the amp bench's four start-ups) | at least 0.4 V, at most 500 ns | 0.464 V, 64.3 ns (ss_hot) | met |
| mode_landing (own row), start-ups from noise outside the intended mode | 0 | 0 | met |
| mode_other_gain (own row), loop gain between 4 and 15 GHz | at most 1 | 0.660, ss_cold | met |
| varactor_gate_body, varactor_gate_channel, pair_drain_gate (own rows), from enable | the base design's 2.391, 1.900, 2.554 V | 1.780, 1.434 (ss_cold), 2.532 V (ff_hot) | met |
| antenna_violations (own row, signoff/core_tx.toml) | 0 | 0 | met |
| tank_q_code0 (own row, signoff/core_tx_rc.toml) | at least 50 | 70.0, ff_hot | met |
| tank_q_code7 (own row, signoff/core_tx_rc.toml) | at least 50 | 44.0, ss_hot (46.3 ff_hot) | missed, pending |
| startup_margin_low (own row, signoff/core_tx_rc.toml) | at least 1.8 | 1.72, ss_hot | missed, pending |
| startup_margin_high (own row, signoff/core_tx_rc.toml) | at least 1.8 | 2.82, ss_hot | met |
| varactor_path_ohm (own row, signoff/core_tx_rc.toml) | at most 0.5 ohm | 0.497 ohm, ss_cold | met |

`signoff/kinvo_tx.toml` and `signoff/core_tx.toml` end with SIGNOFF PASS. `signoff/core_tx_rc.toml`
ends with SIGNOFF OPEN: its two missed rows stand in `signoff/pending`, with the attempts in
doc/design_notes.rst (Tank Q of the drawn variant; Pair stress and start-up margin of the drawn
variant). The tank leads cross the varactor from the transformer's ports to the bank, and their
resistance takes the core's Q at code 7 under 50 at the hot corners. The IBIAS that holds the
pair's drain to gate under the base design's leaves the start-up margin at ss_hot under 1.8.

The full sign-off of the variant with the locked rows, wake and mismatch included, is `make
signoff-tx` (`benches/kinvo_tx_full.toml`), outside CI because it would double CI's time. Its run
of 2026-12-25 on the drawn core's extraction ended SIGNOFF OPEN with every locked row met (wake
282.25 ns at ss_cold, 282.2 ns over 8 mismatch samples; function 2428.5 to 2433.9 MHz; pushing
4.24 MHz/V, and 24.5 MHz/V with VVARB following VDDA by 0.1 V/V; supply current 6.38 mA) and
model_freq open: the variant has no Verilog-A model yet, so that row stands in `signoff/pending`.

## Layout

kinvo_core (pair, tail, varactor and bank) is drawn by one klayout.db script,
`layout/kinvo_core.py`, which writes `build/layout/kinvo_core.gds`. The tank axis is the cell's
line of symmetry, with TANKP and TANKN as a pair of met5 buses from the coil ports at the top
edge, widening into met5 planes over the bank. The bank sits next to the ports. Its centring
capacitance is two floating MIMs in antiparallel between TANKP and TANKN, so no tank current
returns through a supply, and each bit is a row of unit MIMs a side with its differential switch
on the axis between the two plates. Each plate reaches its switch as one met3 sheet, and the unit
top plates are reached from the planes through via4. The code drivers sit on the axis under met4
shields tied to VSSA, behind a substrate tap fence. The varactor's gates are contacted at both
ends of 2.5 um fingers and tapped along their straps into the coupling MIM's top plate. The pair
is two rows of A A B B fingers, the second row starting with B, so it is common-centroid in both
directions and every source strip lies between an A and a B gate. Each row is its own mirror
image with A and B exchanged, and each drain band climbs to its own bus. The tail mirror is
placed below the pair, its output and cascode rows split in two halves about the reference
devices, with dummy gates at both ends of each reference device and at the outer end of each
half.

![kinvo_core](doc/kinvo_core.png)

`signoff run signoff/core.toml` checks it: zero errors in the kit's KLayout deck and in Magic's
full rules, an LVS match with netgen against `spice/kinvo_core.sp`, a capacitance-only
extraction, and the row core_amplitude (the extracted core with the lumped coil, code 7 at VTUNE
0.2 V, at least 0.4 V single-ended at every corner). `signoff run signoff/core_rc.toml` extracts
the same layout with Magic's wire resistance and holds the project's own rows on the tankloss
bench: the core's Q across the tank at 2.44 GHz with the pair unbiased, at least 50 at codes 0
and 7 (VTUNE 0.9 V), and the start-up margin, the pair's -G over the coil's and the unbiased
core's G at the case's own small-signal resonance with the coil, at least 1.8 for code 7 at
VTUNE 0.2 V and code 0 at VTUNE 1.6 V. The transient rows run on the capacitance-only
extraction, so their validity for the drawn wiring rests on these AC rows. signoff runs no
antenna rules, so the command bench `antenna` of `signoff/kinvo.toml` runs Magic's antenna check
on the drawn core, with the row antenna_violations at most 0.

The cell is 135.7 um by 271.5 um (36,837 um2) with 2,615 fF of extracted wiring capacitance, of
which 347 and 340 fF sit on TANKP and TANKN. Magic extracts every finger as its own transistor,
which made the extracted benches about seven times slower than the schematic.
`layout/merge_fingers.py` merges the fingers that share every terminal into one instance with
m = N (and the kit's mult = N for its mismatch), and `signoff/kinvo.toml` simulates that netlist
as `extracted`. signoff checks that it matches the schematic. The core configuration simulates
the same merged netlist for its row.

### Transformer core

kinvo_core_tx is drawn by `layout/kinvo_core_tx.py` from the same blocks: the tail, pair and bank
of `layout/kinvo_core.py` in the frame that both cores share, and the varactor of
`layout/kinvo_var_tx.py` above the bank, with VARP and VARN at the top edge beside TANKP and
TANKN. Each half of the varactor is 17 rows of 21 or 22 fingers (2.5 um, L = 0.8 um). Every row
has a poly bar with two rows of contacts at each end of its fingers and a substrate tap beyond
each bar, and its sources and drains run on met2 and met3 sheets across the channel to the other
half. The bars' met1 straps rise every 3.75 um to met4 strips under a met5 plane, the gate port,
so no gate metal runs beside the sheets. The tank leads cross the varactor's channel on met5
alone, far above its met3.

![kinvo_core_tx](doc/kinvo_core_tx.png)

The cell is 135.7 um by 321.0 um (43,554 um2) with 4,450 fF of wiring capacitance in Magic's
capacitance-only extraction of the CI run's layout (`make extracted`, fingers merged), of
which 343 and 337 fF sit on TANKP and TANKN and 608 fF on each of VARP and VARN.
`signoff/core_tx.toml` checks DRC, LVS against `spice/kinvo_core_tx.sp`, the capacitance-only
extraction and Magic's antenna check (the command bench antenna with a named cell). The amplitude
and start-up of the extracted core with the lumped transformer are the mode bench's rows in
`signoff/kinvo_tx.toml`, which simulates the same merged extraction. `signoff/core_tx_rc.toml` holds the tankloss rows of
the base design on the resistance extraction, the core alone for Q and with the lumped transformer
for the start-up margins, and the row varactor_path_ohm, the varactor path's series resistance
between VARP and VARN at 2.44 GHz with the devices' own loss taken off, at most 0.5 ohm.
`signoff/kinvo_tx.toml` and `make signoff-tx` simulate the merged capacitance-only extraction.

### Sequencer

The sequencer (`rtl/kinvo_seq.sv`, 17 flops) sits in a digital wrapper, `rtl/kinvo_digital.sv`,
that instantiates the kit's cells around it: buf_1 input buffers on EN and DET, a clock gate
(sky130_fd_sc_hd__dlclkp_1) on CLK_REF enabled by EN, a second clock gate on the comparator clock
enabled by DET_CLK_EN with a buf_2 driving DET_CLK, and the output drivers (buf_4 for BIAS_EN,
inv_4 for BIAS_ENB, buf_2 for DET_CLK_EN, READY and TIMEOUT). The wrapper is placed and routed
from its RTL by the stock OpenROAD flow on sky130hd. `flow/run.py` runs the flow under
`build/flow` with `flow/config.mk` and the constraints in `flow/kinvo_seq.sdc`, and the command
bench `flow` prints its figures. The port buffers and drivers are kept as instantiated
(`flow/keep_cells.tcl`), and the flow builds the clock tree behind the gates. The flow repairs
timing at a slow and a fast corner together, with a 5% derate on cells and nets, early and late,
and a hold margin of 0.1 ns. Each clock gate's enable is checked by the cell's own setup and
hold arcs. After the flow, the bench runs the logic bench on the routed netlist with the kit's
Verilog cell models in Icarus. A figure that is missing from the flow's reports or cannot be
read fails the bench.

| corner | Liberty | reason |
|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v60 | slower than the hot library at 1.60 V |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | fastest library at the top of the supply range |

| port | constraint |
|---|---|
| CLK_REF | 31.25 ns (32 MHz), uncertainty 0.25 ns for setup and 0.05 ns for hold |
| EN, DET | asynchronous, at most 5 ns from the port to the clock gate, the synchronisers or BIAS_EN and BIAS_ENB, hold and removal not timed |
| DET_CLK_EN, READY, TIMEOUT | output delay of a third of the period (10.42 ns), 0 ns for hold |
| every input | driven by sky130_fd_sc_hd__buf_1 |
| every output | 10 fF load |

The state machine's reset comes from the run_sync chain on the gated clock, so its recovery and
removal are timed as ordinary paths. The die is 59.1 um square.

| row | limit | figure, CI run of 2026-12-24 |
|---|---|---|
| flow_violations, routing and antenna violations after detailed routing | at most 0 | 0 |
| flow_setup, worst setup slack | at least 0 ns | 3.762 ns, slow, EN to BIAS_EN |
| flow_hold, worst hold slack | at least 0 ns | 0.156 ns, fast, synchroniser second stages |
| logic_routed (own row), failed checks of the logic bench on the routed netlist | 0 | 0 |

The EN clock gate's enable has 3.890 ns of setup slack at the slow corner against the 5 ns bound.
The setup figure is set by that bound on the asynchronous inputs. No LVS of the wrapper is run,
because the flow's `make lvs` fails as installed.

The wake benches co-simulate the wrapper through d_cosim and Verilator, with the kit's
functional cell models. The cells at the macro's pins are repeated as kit SPICE cells at the
bridges, so no ideal source drives the analog macro. The bridges and the co-simulation add
10.3 ps at the inputs, 56.3 ps for a rising EN (the EN clock gate's setup at tt, which its
Verilog model lacks) and 1.0004 ns through the wrapper (its delay at tt in the routed netlist).

## Model

`model/kinvo_vco.va` is the Verilog-A model of the oscillator for the synthesizer's simulations,
compiled by OpenVAF (`make osdi`, part of `make build`). The command bench `model` fits it at each
corner from AC and transient runs of the analog macro with the extracted core, and holds it against
transients of the eight codes at VTUNE 0.9 V for the row model_freq, of codes 0, 4 and 7 at VTUNE
0.2 and 1.6 V for the own row model_freq_ends and of the fitted code's KVCO at 0.9 V for the own
row model_kvco, none of which the fit uses. `make curves` runs it at the four corners and draws
`doc/tuning.png`. The model, its fit and its results are described in doc/datasheet.rst.

## Build and test

The project needs `signoff`, the sign-off tool of this workplace, with ngspice 45, Verilator,
Icarus Verilog and the sky130A PDK in `$PDK_ROOT`. Only the last line `SIGNOFF PASS` of a
`signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the list in
`signoff/pending`.

```
make                   # builds the sequencer, the core's GDS and its extraction, runs the macro at tt
make test              # pytest, then signoff run on each configuration in signoff/ beside make review (osc)
make supply-schematic  # supply current at tt with the schematic core, judged beside the extracted one
make crossings         # short block benches at the corner crossings, outside CI
make curves            # model bench at four corners, then doc/tuning.png
make signoff-tx        # full sign-off of the transformer variant, outside CI
```

`make test` is what CI runs (`.ci/run`, which also prints `signoff/pending`). The last two
`.ci/run`s on clean clones with an empty HOME, of 2026-12-25 after a change to the documents alone,
exited 0 in 2690 and 2756 s with the same `SIGNOFF` lines as the run below, and used 11,880 and
12,357 CPU-seconds (198.0 and 205.9 CPU-minutes, `.ci/run` whole), over the 3 CPU-hours. Their
benches were those of the run below and gave the worst figures of this README's table, but for the
base core's resistance extraction, which varies from run to run as described below: lowest tank Q
64.1 at code 0 and 51.9 at code 7 in the first, 63.7 and 51.7 in the second. Between the two, on
the same host, a lone `signoff sim signoff/kinvo.toml wakephase --corner tt -j 1` took 284
CPU-seconds against 214 in doc/design_notes.rst (CPU time of the benches), so the host gave about a
third less work per CPU-second than in the runs below. On a 2-core host 206 CPU-minutes give at
least 103 minutes of wall time, within CI's two hours; the 3 CPU-hour bar stands in
`signoff/pending` as unmet.

The run before them, on a clean clone with an empty HOME, of 2026-12-25, took 2068 s on an 8-core
host of AMD EPYC (Zen 1, 2 GHz) and exited 0, with `SIGNOFF PASS` for `signoff/core.toml`,
`signoff/core_rc.toml`, `signoff/kinvo.toml`, `signoff/core_tx.toml` and `signoff/kinvo_tx.toml`,
and `SIGNOFF OPEN` for `signoff/core_tx_rc.toml`, whose two missed rows stand in `signoff/pending`.
It used 9,219 CPU-seconds (153.6 CPU-minutes, user plus system, `.ci/run` whole with the build and
the Python installs, so `make test` alone used less). Two runs before it of the same benches gave
every figure the same in 2148 s and 9,641 CPU-seconds (160.7 CPU-minutes) and in 2106 s and 9,476
CPU-seconds (157.9 CPU-minutes), but for `signoff/core_rc.toml`: on a GDS identical in every
layer's shapes and with the same capacitance-only extraction, Magic's resistance extraction
numbered its nodes otherwise in that run, and the base core's Q and start-up margins moved by up to
0.8% (64.1 and 51.9 before, 63.7 and 51.7 in that run; every row still met). The variant's
resistance extraction gave the same figures in all three runs. The run before those, with every
configuration on the host's default number of workers, the variant's tune at 4 ps and a separate
core bench and varactor-path deck for the variant, took 1651 s and 11,523 CPU-seconds (192.1
CPU-minutes), over the 3 CPU-hours: six configurations with a worker per core each crowded the 8
cores. Each configuration now runs on a few workers of its own (4 for `signoff/kinvo.toml`, 2 for
`signoff/kinvo_tx.toml`, 1 for each core's), which took the CPU time down by a sixth and the wall
time up by 417 to 497 s. The CI figures of this README and of the datasheet's variant section come
from these runs of 2026-12-25. The datasheet's per-corner tables of the base design are from the CI
run of 2026-12-24 and were not rerun into it; of the worst figures in this README's table, the run
of 2026-12-25 moved the amplitude at ss_hot (0.561 against 0.562 V, the amp bench's 9.7 ps step),
tune_high (2576.7 against 2576.8 MHz) and the overlap (66.6 against 66.7 MHz, the tune runs of 30
ns), and gave the rest the same. On a 2-core host 154 CPU-minutes give at least 77 minutes of wall
time, within CI's two hours.

The CPU time was brought from 289 to 154 CPU-minutes without dropping a row's run or a mismatch
sample. The code search measures the large-signal ratio with a kicked run, so every searched bench
runs its own transient once (the stale first guess had doubled wake and push at tt). Push and its
VVARB case share the run at nominal supply. Tune and push read 40 and 60 ns after a kick from the
operating point, amp ends at 120 ns, the detector's runs end after their two settled decisions, the
wake runs end 150 ns past READY with the settled frequency of a kicked run as a second reference,
and the wake's noise seed ends 150 ns after EN. The coil fault, which reran amp at four corners, is
replaced by a fault in the bank caught at tt. The CPU time of every bench and what each step saved
are in doc/design_notes.rst, section CPU time of the benches.

The wall time is still over the 30 minutes that CI aims at. The 8 wake mismatch samples, the
nominal wake run of each corner, the model bench at four corners and the 30 detector mismatch
samples make up most of it. The wake runs judge wake-up from the tank's noise, so they keep their
length.

`signoff run signoff/kinvo.toml --release` was tried once, on 2026-12-23 before the model bench
was merged. Its verdict was `SIGNOFF FAIL`, with model_freq the only failure (no bench named
model then) and every other row met.

### Sequencer bench

The command bench `seq` (`python3 -m kinvo.seq`, no corner) compiles the digital wrapper and the
sequencer RTL with the kit's functional cell models in Icarus (`iverilog -g2012`) twice. The
logic bench, `tb/kinvo_seq_tb.sv`, drives it with `tb/kinvo_analog_model.sv`, a model of the
macro in which the tank swings a set time after BIAS_EN and the comparator reports it 2 ns after
each rising edge of DET_CLK, through a latch held clear while DET_CLK_EN is low. Each failed
check prints a line starting with `FAIL` and its case, and the bench ends with the line `logic
bench: N failures in M checks`. The reset test, `tb/kinvo_seq_reset.sv`, judges every output bit
after EN falls and ends with `reset test: N unknown outputs in M samples`. The bench prints the
two counts as `failures` and `reset_unknowns`, and exits non-zero if a compile or a run fails or
a summary is missing or does not match the lines above it. The flow bench runs the same logic
bench on the routed netlist (the power-up case that forces the RTL's flops is left out there).

Edges are counted from the first CLK_REF rise after EN. Release takes two, the comparator's first
whole clock pulse comes on the third, the DET synchroniser takes two more and the hold four, so
a tank already swinging gives READY on edge 9, and TIMEOUT comes on edge 66.

| case | expected |
|---|---|
| normal wake, EN at five phases of CLK_REF | READY on edge 9, within nine periods of EN |
| normal wake, tank swinging 100 ns after EN | READY on edge 10 |
| DET left high from an enable cut mid-hold | TIMEOUT on edge 66 from a silent tank, READY on edge 9 or 10 from a restart, as without the stale DET |
| EN without CLK_REF for 10 us | BIAS_EN high with no DET_CLK_EN, READY or TIMEOUT, then a normal wake once the clock starts |
| EN high while VDDD ramps | READY and TIMEOUT unknown with the clock running, and a sample state with READY set gives READY with no DET until EN falls |
| DET low for one decision after three high | the hold restarts, READY on edge 13 |
| DET low at every fourth decision | TIMEOUT on edge 66, no READY |
| a single DET pulse | TIMEOUT on edge 66, no READY |
| DET never | TIMEOUT on edge 66, no READY |
| EN low for 10 ns two counts into the hold | all outputs low at once, READY on edge 9 of the next enable |
| READY or TIMEOUT, then DET changes | held until EN falls, and cleared by EN with CLK_REF stopped |
| tank swinging 1863.75 ns after EN | READY on edge 66, no TIMEOUT |
| tank swinging one period later | TIMEOUT on edge 66, no READY |

Every case also checks that BIAS_EN follows EN and BIAS_ENB is its inverse, that DET_CLK_EN is
high from release until READY or TIMEOUT only, that DET_CLK gives one whole pulse on every edge
from the third to READY or TIMEOUT and no runt, that READY and TIMEOUT are never high together,
and that no output is unknown. The two cases that break the datasheet's rules (no CLK_REF, EN
high at power-up) expect what the RTL does, and the rules stand for that reason. The planted
fault `seq_hold_short` (`tests/faults/seq_hold_short.patch`) compares the hold one count short
and gives 38 failures. Two slips applied once to a copy, the age test placed ahead of the hold
test and `if` in place of `else if`, each gave 2 failures in the case of READY on edge 66.

## Datasheet

The reference manual of the macro is doc/datasheet.rst: ports with VVARB's requirements,
operation and wake-up timing, the results at every corner with their source, the model against
the transistors, the tuning curves, the power-down current with and without the sequencer, the
device stress against the 1.8 V rating, the phase-noise estimate and the class-C result.

## Files

| path | contents |
|---|---|
| spice/kinvo_pair.sp | class-C pair, coupling MIMs, gate resistors, tail capacitor |
| spice/kinvo_tail.sp | cascoded tail mirror, VGB replica, detector bias, power-down |
| spice/kinvo_var.sp | MIM-coupled inversion-mode varactor pair |
| spice/kinvo_bank.sp | fixed MIMs, 3-bit bank, bottom-plate bias, code drivers |
| spice/kinvo_det.sp | rectifier, StrongARM comparator, reset-dominant SR latch |
| spice/kinvo_buf.sp | AC-coupled self-biased inverter and squaring inverter |
| spice/kinvo_core.sp | drawn core: pair, tail, varactor and bank |
| spice/kinvo_analog.sp, kinvo.sp, kinvo_seq_io.sp | levels above the core, with wire-load estimates for the undrawn blocks; the sequencer's bridges and port cells, shared by both designs |
| spice/kinvo_var_tx.sp, kinvo_core_tx.sp, kinvo_analog_tx.sp, kinvo_tx.sp | transformer variant: varactor across the primary, its core and the levels above it |
| layout/kinvo_core.py, merge_fingers.py, plot_core.py | core layout and the blocks and frame both cores share, finger merge of an extraction, the cores' pictures |
| layout/kinvo_var_tx.py, kinvo_core_tx.py | the variant's varactor and its core from the shared blocks |
| spice/coil.sp, xfmr.sp, psc_in.sp, ibias_src.sp | bench parts: coil, the variant's transformer, TSPC prescaler input, bias source |
| rtl/kinvo_seq.sv, kinvo_digital.sv, kinvo_seq_cosim.sv | sequencer, its wrapper of kit cells, and the one-vector wrapper for d_cosim |
| flow/ | OpenROAD flow configuration, constraints, kept cells and bench script of the digital wrapper |
| benches/ | ngspice decks, their shared fixtures (the `_tx` files for the variant) and controls |
| kinvo/ | measurements (product code), the posts of the decks (benches.py), the code search and the command benches wake, push, classc, seq, model, antenna and the variant's tune and mode (variant.py) |
| tb/ | sequencer logic bench, its model of the macro, and the Icarus reset test |
| model/kinvo_vco.va | Verilog-A model of the oscillator, for OpenVAF |
| doc/plot_tuning.py, doc/plot_wake.py | figures of the model's tuning curves and of a wake-up, for the datasheet |
| signoff/ | sign-off configurations (kinvo.toml, core.toml, core_rc.toml, and the variant's kinvo_tx.toml, core_tx.toml, core_tx_rc.toml), the locked limits and the pending list |
| tests/ | pytest cases of the measurements and scripts, their inputs in tests/cases, and the planted faults in tests/faults |
| benches/crossings.toml, kinvo_tx_full.toml | crossing corners for `make crossings`, and the variant's full sign-off for `make signoff-tx`, outside CI |
| doc/design_review.rst, doc/design_notes.rst | review table and design failures with their fixes |
