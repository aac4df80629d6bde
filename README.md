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

Every figure below comes from the schematic (no layout is extracted yet), from the run
`signoff run signoff/kinvo.toml` of 2026-12-22 on this machine, worst over the corners tt,
ss_cold, ss_hot and ff_hot (and 8 mismatch samples at tt where the row has them). The corner of
the worst value is given.

| row | limit | worst | corner | status |
|---|---|---|---|---|
| tune_low, lowest frequency within VTUNE 0.2 to 1.6 V | at most 2380 MHz | 2356.5 MHz | ss_cold | met on the schematic |
| tune_high, highest frequency | at least 2500 MHz | 2695.6 MHz | ss_hot | met on the schematic |
| tune_overlap, adjacent codes | at least 20 MHz | 72.9 MHz | ff_hot | met on the schematic |
| amplitude, single-ended peak | at least 0.4 V | 0.532 V | ss_hot | met on the schematic |
| startup, enable to 90% amplitude | at most 500 ns | 35.2 ns | ss_hot | met on the schematic |
| wake_time, enable to READY | at most 500 ns | 243.3 ns | ss_cold | met on the schematic |
| wake_freq, frequency at READY against final | at most 0.1% | 0.013% | ss_hot | met on the schematic |
| wake_time_mismatch | at most 500 ns | 243.2 ns | tt, 8 samples | met on the schematic |
| wake_freq_mismatch | at most 0.1% | 0.0027% | tt, 8 samples | met on the schematic |
| function_tt, CKP frequency | 2380 to 2500 MHz | 2424.9 MHz | tt | met on the schematic |
| function, CKP frequency | 2380 to 2500 MHz | 2421.6 to 2452.6 MHz | all | met on the schematic |
| supply_current | at most 14 mA | 8.42 mA | tt | met on the schematic |
| powerdown_current | at most 2 uA | 0.87 uA | ff_hot | met on the schematic |
| pushing | at most 40 MHz/V | 24.1 MHz/V | ss_hot | met on the schematic |
| buffer_loop, phase margin | at least 60 deg | 71.3 deg | ss_cold | met on the schematic |
| model_freq | at most 1% | | | not built (signoff/pending) |
| logic_bench, logic_reset, flow_* | | | | not built (signoff/pending) |
| phase_noise at 1 MHz, estimate from .noise (stretch) | at most -112 dBc/Hz | -125.0 dBc/Hz | tt | met on the schematic, estimate |
| classc_gain (stretch) | at least 2 dB | 0.73 dB | ss_cold | missed on the schematic |

The rows that the specification judges on the extracted core (tune, amplitude, startup, pushing)
are met on the schematic only. The wake rows come from the whole macro: transistors, kit cells
and the sequencer through d_cosim. The nominal wake run of each corner goes on 2 us past READY.
The phase noise figure is an estimate from the stationary noise of the operating point (.noise)
with the transient amplitude, not a periodic noise analysis.

Outside CI, the short block benches osc, bufloop, det and tankc were run once at the crossing of
fast devices, 85 C and 1.62 V (`signoff sim signoff/kinvo.toml BENCH --corner ff_hot --at
vdd=1.62`, schematic). All worked: single-ended amplitude 0.515 V in the osc bench, buffer loop
phase margin 91 degrees, detector threshold 0.272 V, varactor swing 0.578 pF per side. Slow and
cold is the ss_cold corner. Passives against transistors (res and cap corners opposite to the
device corner) were not run.

## Build and test

The project needs `signoff`, the sign-off tool of this workplace, with ngspice 45, Verilator and
the sky130A PDK in `$PDK_ROOT`. Only the last line `SIGNOFF PASS` of a `signoff run` is signed
off; `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.

```
make         # builds the sequencer for d_cosim and runs the whole macro at typical
make test    # pytest on the measurements, then signoff run on each configuration in signoff/
```

`make test` is what CI runs (`.ci/run`, which also prints `signoff/pending`). Its last
wall time was 1525 s, for `.ci/run` on a clean clone with an empty HOME on an 8-core machine.
The verdict of that run was `SIGNOFF OPEN`, with every failure on the pending list.

## Datasheet

### Ports

| port | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| VDDD | supply | sequencer and its drivers, same voltage as VDDA |
| EN | input | enable, asynchronous |
| CLK_REF | input | 32 MHz reference |
| IBIAS | input | 100 uA sunk into the macro from a pfet source on VDDA (at least 1 MOhm) |
| VVARB | input | varactor gate bias, 1.65 V, independent of VDDA, draws no current |
| VTUNE | input | tuning voltage, 0.2 to 1.6 V |
| CODE[2:0] | input | coarse bank code, static |
| TANKP, TANKN | analog | coil ends; the coil centre tap is tied to VDDA |
| CKP, CKN | output | buffered clocks; CKP drives the prescaler, CKN a matched load |
| READY | output | clock qualified |
| TIMEOUT | output | READY not asserted within 64 reference cycles of reset release |

### Operation

EN enables the bias at once, without a synchroniser. The state machine leaves reset through a
two-flop synchroniser on CLK_REF and starts the comparator clock. DET is resynchronised by two
flops that are reset with the state machine. READY is asserted once DET has been high for four
consecutive reference cycles, and the hold restarts whenever DET falls. TIMEOUT is asserted when
READY has not been asserted 64 reference cycles after reset release, whatever DET does. READY and
TIMEOUT hold until EN falls. The comparator clock stops once either is asserted, so no comparator
kick reaches the tank of a qualified clock.

The detector's SR latch is reset-dominant and held clear while its clock is disabled, so a DET
left from an earlier enable can never start the hold.

CLK_REF must run whenever EN is high, because without it neither READY nor TIMEOUT can rise while
the bias draws its full current. EN must be low while VDDD ramps, because the state machine is
otherwise released from an unknown state.

Enable to READY is set by the reference clock: two cycles to release the state machine, the
comparator decision and two resynchronising flops, then the four-cycle hold. With EN at a fixed
phase of CLK_REF it came out at 243 ns at every corner, because the tank had passed the detector
threshold before the comparator clock started (start-up takes at most 35 ns).

The code nearest 2.44 GHz at VTUNE 0.9 V is chosen by the benches as the PLL would: the AC
resonance of every code is scaled by the ratio of the large-signal frequency to that resonance at
one code.

### Device stress

Peak voltages across devices above the 1.8 V rating are reported here and not hidden. They come
from the amp bench (codes 0 and 7 at VTUNE 0.2 and 1.6 V) of the same `signoff run`, on the
schematic.

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| pair drain to gate, peak (V) | 2.21 | 1.95 | 1.81 | 2.42 |
| pair drain to source, peak (V) | 2.15 | 2.05 | 1.90 | 2.27 |
| varactor gate to body, peak (V) | 2.36 | 2.39 | 2.30 | 2.33 |
| varactor gate to source and drain, peak (V) | 1.88 | 1.87 | 1.86 | 1.87 |
| off bank switch drain to body, peak (V) | 1.53 | 1.44 | 1.34 | 1.61 |
| off bank switch drain to source, peak (V) | 1.45 | 1.38 | 1.28 | 1.46 |
| pair drain to source at the gate peak (V) | 0.21 | 0.08 | 0.19 | 0.42 |
| tail node when the swing passes 10 mV (V) | 0.09 | 0.07 | 0.10 | 0.10 |

The pair is deep in triode at the gate peak at ss_cold (0.08 V across it against a gate drive of
1.28 V), and the tail node sits near 0.1 V while the swing grows because the oscillation starts
before VGB has settled. Pushing stays at 7.6 MHz/V at ss_cold all the same. Pair and varactor
stress exceed the 1.8 V rating at every corner.

## Files

| path | contents |
|---|---|
| spice/kinvo_pair.sp | class-C pair, coupling MIMs, gate resistors, tail capacitor |
| spice/kinvo_tail.sp | cascoded tail mirror, VGB replica, detector bias, power-down |
| spice/kinvo_var.sp | MIM-coupled inversion-mode varactor pair |
| spice/kinvo_bank.sp | fixed MIMs, 3-bit bank, bottom-plate bias, code drivers |
| spice/kinvo_det.sp | rectifier, StrongARM comparator, reset-dominant SR latch |
| spice/kinvo_buf.sp | AC-coupled self-biased inverter and squaring inverter |
| spice/kinvo_core.sp, kinvo_analog.sp, kinvo.sp | levels above the blocks, with wire-load estimates |
| spice/coil.sp, psc_in.sp, ibias_src.sp | bench parts: coil, TSPC prescaler input, bias source |
| rtl/kinvo_seq.sv, kinvo_seq_cosim.sv | sequencer and its one-vector wrapper for d_cosim |
| benches/ | ngspice decks and their shared fixture |
| kinvo/ | measurements (product code) and the command benches wake and push |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/design_review.rst, doc/design_notes.rst | review table and design failures with their fixes |
