Kinvo datasheet
===============

Kinvo is a 2.4 GHz class-C LC VCO hard macro in SKY130 for the frequency synthesizer of a
wireless microcontroller. The macro contains the oscillator core, its bias, an amplitude
detector, two clock buffers and a wake-up sequencer. It powers down to leakage and wakes to a
qualified clock within 500 ns.

An nfet_01v8 cross-coupled pair drives a centre-tapped 2 nH coil, which lies outside the macro.
The gates of the pair are fed through coupling MIMs and held below the tank common mode by
resistors to VGB, and a MIM holds the common source, so each device conducts in narrow pulses
near the peaks of the swing. Fixed MIMs, a 3-bit switched MIM bank and an inversion-mode
varactor pair tune the tank. A rectifying detector with a latched comparator tells the sequencer
that the tank swings, and the sequencer asserts READY after a hold of four reference cycles.

Figures in this document name the run that made them and say whether they come from the
extracted core, the schematic or the Verilog-A model. The CI run of 2026-12-24 is the
``.ci/run`` on a clean clone with an empty HOME on an 8-core host of AMD EPYC (Zen 1, 2 GHz),
which runs ``signoff run`` on each configuration and the review benches (``make review``). In the
extracted runs kinvo_core (pair, tail, varactor and bank) is simulated from its layout, extracted
by Magic with capacitance only and with its parallel fingers merged, while the detector, the
buffers, the sequencer and the bench parts stay schematic. The tank-loss rows of the layout
section use Magic's resistance extraction of the core alone.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - port
     - direction
     - function
   * - VDDA, VSSA
     - supply
     - analog supply, 1.62 to 1.98 V
   * - VDDD
     - supply
     - sequencer, clock gate and drivers, same voltage as VDDA, kept apart so that the analog
       power-down current excludes the sequencer
   * - EN
     - input
     - enable, asynchronous
   * - CLK_REF
     - input
     - 32 MHz reference, gated by EN inside the macro
   * - IBIAS
     - input
     - 100 uA sunk into the macro from a pfet source on VDDA with at least 1 MOhm output
       resistance; opened by a series switch in power-down
   * - VVARB
     - input
     - varactor gate bias, 1.65 V, draws no current and is never clamped (see below)
   * - VTUNE
     - input
     - tuning voltage, 0.2 to 1.6 V
   * - CODE[2:0]
     - input
     - coarse bank code, static while EN is high
   * - TANKP, TANKN
     - analog
     - coil ends; the coil's centre tap is tied to VDDA
   * - CKP, CKN
     - output
     - buffered clocks; CKP drives the prescaler, CKN a matched load
   * - READY
     - output
     - clock qualified
   * - TIMEOUT
     - output
     - READY not asserted within 64 reference cycles of reset release

VVARB sets the varactor's C-V midpoint at VTUNE 0.9 V and moves the frequency about as much as
VTUNE does (about -114 MHz/V at code 4 and VTUNE 0.9 V). Its source must therefore meet two
requirements that the benches assume:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - VVARB requirement
     - value
     - reason
   * - rejection of VDDA
     - at most 0.2 V/V
     - keeps supply pushing under 40 MHz/V (pushvarb bench)
   * - noise density at 1 MHz
     - at most 7 nV/rtHz
     - keeps its share of the phase noise under that of the tank

Operation
---------

With EN low the macro draws leakage only. The IBIAS switch is open, the mirror and pair gates are
pulled to VSSA, the bank's bottom-plate bias is off, the buffers break their feedback and cut the
crowbar path, and CLK_REF is stopped by a kit clock-gate cell (sky130_fd_sc_hd__dlclkp_1) ahead
of the sequencer and the comparator clock.

EN enables the bias at once, without a synchroniser, because a synchroniser would spend up to two
reference cycles of the wake-up budget. The gated reference clock starts at the first rising edge
of CLK_REF after EN. The state machine leaves reset through a two-flop synchroniser and starts
the comparator clock. DET is resynchronised by two flops that are reset with the state machine.
READY is asserted once DET has been high for four consecutive reference cycles, and the hold
restarts whenever DET falls. TIMEOUT is asserted when READY has not been asserted 64 reference
cycles after reset release, whatever DET does. READY and TIMEOUT hold until EN falls. The
comparator clock stops once either is asserted, so no comparator kick reaches the tank of a
qualified clock.

The detector's SR latch is reset-dominant and held clear while its clock is disabled, so a DET
left from an earlier enable can never start the hold.

Two conditions of use follow from the design. CLK_REF must run whenever EN is high, because
without it neither READY nor TIMEOUT can rise while the bias draws its full current. EN must be
low while VDDD ramps, because the state machine is otherwise released from an unknown state.

Wake-up timing
--------------

Enable to READY is counted in edges of the gated reference clock, whose first edge is the first
rising edge of CLK_REF after EN. The state machine is released on the second edge, the
comparator's first decision follows at once, the DET synchroniser takes two more edges and the
hold four, so a tank that swings before release gives READY on the eighth edge. The tank reaches
90% of its swing at most 65.4 ns after EN (startup row, ss_hot), before release, so enable to
READY is set by the reference clock and by the phase of EN against CLK_REF.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - step
     - gated edge
     - time after the first gated edge (ns)
   * - first gated edge, 0 to 31.25 ns after EN
     - 1
     - 0
   * - release of the state machine, first comparator decision
     - 2
     - 31.25
   * - DET through its synchroniser
     - 4
     - 93.75
   * - end of the four-cycle hold, READY
     - 8
     - 218.75

.. image:: wake.png
   :alt: EN, tank amplitude, DET and READY against time at tt

The figure shows the wake bench's nominal run at tt in the CI run of 2026-12-24 (``make
doc/wake.png``), with EN raised 0.2 ns after a rising edge of CLK_REF. Every wake row is run at
that phase, the one that costs the most. READY follows EN by 251.1 ns there, and by
221.0 ns with EN raised 1 ns before an edge (wakephase bench, ``make review``, tt).

Results
-------

The table gives every row of the specification at the four sign-off corners, from ``signoff
run signoff/kinvo.toml`` in the CI run of 2026-12-24. The source column says which netlist made the
figure: extracted means kinvo_core from its layout (Magic, capacitance only, parallel fingers
merged) inside the schematic macro, and RTL means the sequencer's own benches. The corners are
tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res high, cap low), ss_hot (1.62 V, 85 C, res and cap
high) and ff_hot (1.98 V, 85 C, res low, cap high).

.. list-table::
   :header-rows: 1
   :widths: 30 14 11 11 11 11 12

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - source
   * - lowest frequency of the band (MHz)
     - at most 2380
     - 2205.6
     - 2324.3
     - 2099.9
     - 2099.1
     - extracted
   * - highest frequency of the band (MHz)
     - at least 2500
     - 2686.1
     - 2796.8
     - 2576.8
     - 2587.4
     - extracted
   * - least overlap of adjacent codes (MHz)
     - at least 20
     - 78.3
     - 90.1
     - 70.3
     - 66.7
     - extracted
   * - single-ended tank amplitude, least over the amp cases (V)
     - at least 0.4
     - 0.661
     - 0.745
     - 0.565
     - 0.592
     - extracted
   * - start-up to 90% of final amplitude (ns)
     - at most 500
     - 60.9
     - 54.7
     - 65.4
     - 53.1
     - extracted
   * - enable to READY (ns)
     - at most 500
     - 251.1
     - 251.2
     - 251.2
     - 251.0
     - extracted
   * - frequency at READY against final (%)
     - at most 0.1
     - 0.0042
     - 0.0004
     - 0.0004
     - 0.0005
     - extracted
   * - CKP frequency, VTUNE 0.9 V, code nearest 2.44 GHz (MHz)
     - 2380 to 2500
     - 2463.5
     - 2445.3
     - 2410.6
     - 2417.0
     - extracted
   * - supply pushing, VTUNE 0.9 V (MHz/V)
     - at most 40
     - 5.0
     - 0.02
     - 9.7
     - 6.4
     - extracted
   * - supply pushing, VVARB following VDDA by 0.2 V/V (MHz/V)
     - at most 40 (own row)
     - 23.6
     - 28.5
     - 18.7
     - 21.3
     - extracted
   * - buffer self-bias loop phase margin (deg)
     - at least 60
     - 88.0
     - 71.3
     - 83.0
     - 93.2
     - schematic
   * - model frequency against the transistors, VTUNE 0.9 V, worst code (%)
     - at most 1
     - 0.159
     - 0.102
     - 0.070
     - 0.138
     - model against extracted

At ss_cold the push bench's two supplies, 0.1 V apart, give frequencies 0.002 MHz apart.

Rows judged at one corner:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - figure
     - limit
     - value
     - source
   * - supply current at tt, oscillating and ready (mA)
     - at most 14
     - 8.71 (8.61 with the schematic core, ``make supply-schematic``)
     - extracted
   * - power-down current at ff_hot, sequencer excluded (uA)
     - at most 2
     - 0.041
     - extracted
   * - enable to READY under mismatch, worst of 8 samples at tt (ns)
     - at most 500
     - 251.1
     - extracted
   * - frequency at READY under mismatch, worst of 8 samples at tt (%)
     - at most 0.1
     - 0.0037
     - extracted
   * - detector threshold, worst of 30 mismatch samples at tt (V)
     - at most 0.36 (own row)
     - 0.309
     - schematic
   * - failed checks of the sequencer's logic bench
     - 0
     - 0
     - RTL
   * - unknown outputs after reset (Icarus)
     - 0
     - 0
     - RTL
   * - routing and antenna violations of the sequencer
     - 0
     - 0
     - OpenROAD, sky130hd
   * - worst setup and hold slack of the sequencer, slow and fast, 5% derate (ns)
     - at least 0
     - 4.414 and 0.158
     - OpenROAD, sky130hd
   * - antenna violations of the drawn core (Magic)
     - at most 0 (own row)
     - 0
     - layout

The detector threshold must stay under the least amplitude, 0.565 V at ss_hot. The same 30
samples run at ss_hot gave a worst threshold of 0.347 V on the first drawn core, whose detector
is unchanged.

Model against transistors
-------------------------

``model/kinvo_vco.va`` is a Verilog-A model of the oscillator for the synthesizer's own
simulations. OpenVAF compiles it to ``build/model/kinvo_vco.osdi`` (``make osdi``), which
ngspice loads with ``pre_osdi``. The model bench fits its parameters at each corner and writes
them as a model card, ``kinvo_vco.mod``, in its run folder.

.. list-table::
   :header-rows: 1
   :widths: 25 15 60

   * - port
     - direction
     - function
   * - OUTP, OUTN
     - output
     - tank voltages, VDDA plus and minus half the differential sinusoid
   * - VDDA, VSS
     - supply
     - supply and reference for every other port
   * - VTUNE
     - input
     - tuning voltage
   * - CODE0, CODE1, CODE2
     - input
     - coarse code, a bit is set above VDDA/2
   * - FGHZ
     - output
     - oscillation frequency in GHz, as a voltage
   * - AMP
     - output
     - single-ended peak amplitude in V, as a voltage

The tank capacitance per side is a fixed part, the load of the buffers and the detector, the bank
capacitance of the code and the varactor's C(VTUNE), a falling tanh with its own centre and
width. The frequency is that of the lumped coil (2 nH differential, 3.07 ohm series loss in all)
with this capacitance, times a large-signal ratio that varies linearly with VDDA. The
differential amplitude is k times the tail current times Rp, where Rp is the coil's parallel loss
at the frequency in parallel with the loss of the rest of the tank, and the tail current also
varies linearly with VDDA. The output phase is integrated with ddt on an internal node held at
zero at time zero, so a DC sweep gives FGHZ and AMP without a transient. The model has no triode
limit of the pair and no start-up, so it gives the settled oscillation only.

The model bench (``python3 -m kinvo.model model``, bench ``model`` in ``signoff/kinvo.toml``)
measures the parameters on the analog macro with the extracted core at the same corner. AC runs
at the operating point, with the coil's own response taken out of the differential admittance,
give the capacitance of every code at VTUNE 0.9 V, of code 0 at VTUNE 0 to 1.8 V in 0.2 V steps,
and of every code at a supply 0.1 V off nominal. The same runs with the bias source off give the
tank loss without the pair's negative conductance, and a run of the core without the buffers and
the detector gives their load. Two transients at the code nearest 2.44 GHz, at supplies 0.1 V
either side of nominal (0.1 and 0.2 V below it at ff_hot), give the ratio, its supply slope and
k. The model is then held against transients of the analog macro at VTUNE 0.9 V and nominal
supply for all eight codes, from which no parameter is fitted. Every transient starts at the
operating point with the bias on, its tank is kicked with 2 pC at 0.5 ns, and it ends at 60 ns.
Its frequency is taken from the interpolated zero crossings of the last 16 cycles, and its
amplitude from the last 10 ns. The transistors'
pushing is taken between the nominal run and the fitting run 0.1 V away.

The model bench of the CI run of 2026-12-24 gives, at each corner, the model against the extracted
core (row model_freq, at most 1%):

.. list-table::
   :header-rows: 1
   :widths: 16 14 20 25 25

   * - corner
     - code nearest 2.44 GHz
     - frequency error, worst code
     - amplitude, model / transistors (V)
     - pushing, model / transistors (MHz/V)
   * - tt
     - 3
     - 0.159%, code 0
     - 0.838 / 0.839
     - 2.9 / 2.9
   * - ss_cold
     - 7
     - 0.102%, code 0
     - 0.779 / 0.780
     - 4.3 / 4.4
   * - ss_hot
     - 1
     - 0.070%, code 5
     - 0.817 / 0.819
     - 10.5 / 9.7
   * - ff_hot
     - 1
     - 0.138%, code 5
     - 0.858 / 0.862
     - 6.7 / 6.4

The error is largest away from the code nearest 2.44 GHz, where the large-signal ratio is
fitted, because the transistors' ratio varies across the codes. The model's pushing is within
9% of the transistors' at every corner, and above it at ss_hot and ff_hot. The transistors'
pushing here is read between the nominal run and the fitting run, as the push bench reads it
between two runs of 100 ns, but at the model bench's own code and supplies, so it differs from
the push row.

Tuning
------

The tuning curves and the gain KVCO are records too long for CI's transistor runs, so they come
from the model fitted at each corner. ``make curves`` runs the model bench at the four corners
into ``build/signoff/curves`` and draws the figure with ``doc/plot_tuning.py``. The figure shows the eight codes at tt and the band edges at every corner, code 7 at VTUNE 0.2 V
(lowest) and code 0 at 1.6 V (highest).

.. image:: tuning.png
   :alt: model tuning curves of the eight codes at tt with the band edges at every corner

KVCO at VTUNE 0.9 V falls from 350 MHz/V (code 0) to 232 MHz/V (code 7) at tt, from 544 to
375 MHz/V at ss_cold, from 282 to 183 MHz/V at ss_hot and from 247 to 158 MHz/V at ff_hot. The
varactor curve is the small-signal C(VTUNE) at the operating point and the ratio is fitted at
VTUNE 0.9 V, so the row judges the model there only. At the band edges the model stays within
0.7% of the tune bench on the extracted core: code 7 at 0.2 V gives 2320.6 MHz at ss_cold
against 2324.3 MHz for tune_low, and code 0 at 1.6 V gives 2594.4 MHz at ss_hot against 2576.8 MHz
for tune_high. The figure is drawn from the model bench's CSVs of the CI run of 2026-12-24 with
``python3 doc/plot_tuning.py doc/tuning.png build/signoff/kinvo/spec/model``.

.. image:: amplitude.png
   :alt: model amplitude of the eight codes over VTUNE at tt, with the transistors' amp cases

The amplitude figure gives the model's single-ended amplitude of every code at tt, with the four
cases of the amp bench on the extracted core (codes 0 and 7 at VTUNE 0.2 and 1.6 V) from the CI
run of 2026-12-24 (``make doc/amplitude.png``). The lowest amplitude is that of code 7, the largest
capacitance, at the bottom of the tuning range.

Power-down current
------------------

The power-down current is taken at ff_hot (1.98 V, 85 C) with EN low and CLK_REF running, from
the pd bench of the CI run of 2026-12-24 (extracted core). Each pin's current is its signed mean over
four whole reference periods, and the row sums their magnitudes. The sequencer's supply VDDD is
outside the row and is given beside it.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - pin
     - current
     - note
   * - VDDA
     - 32.1 nA
     - leakage of the core, detector and buffers
   * - IBIAS (bench source on VDDA)
     - 7.9 nA
     - through the open series switch
   * - VTUNE
     - 1.2 nA
     - varactor junctions
   * - VVARB, CODE[2:0]
     - under 0.01 nA
     -
   * - sum, sequencer excluded (limit 2 uA)
     - 0.041 uA
     - powerdown_current
   * - VDDD, sequencer, clock gate and drivers
     - 0.29 uA
     - the clock-gate cell's own clock input toggles with CLK_REF

Without the clock gate the VDDD current was 1.45 uA in the same bench, because CLK_REF clocked
the sequencer's input buffers. Stopping CLK_REF in power-down brings VDDD to the cells' leakage.

Device stress
-------------

Peak voltages across devices above the 1.8 V rating are given here and not hidden. They come
from the amp bench of the CI run of 2026-12-24 on the extracted core (codes 0 and 7 at VTUNE 0.2 and
1.6 V), and each is the peak from enable to the end of the run, so the start-up is included.

.. list-table::
   :header-rows: 1
   :widths: 48 13 13 13 13

   * - figure (V)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - pair drain to gate, peak
     - 2.34
     - 2.05
     - 1.91
     - 2.56
   * - pair drain to source, peak
     - 2.20
     - 2.09
     - 1.95
     - 2.31
   * - tank node, peak
     - 2.80
     - 2.62
     - 2.50
     - 2.94
   * - varactor gate to body, peak
     - 2.39
     - 2.39
     - 2.33
     - 2.37
   * - varactor gate to source and drain, peak
     - 1.90
     - 1.89
     - 1.87
     - 1.90
   * - off bank switch drain to body, peak
     - 1.50
     - 1.37
     - 1.35
     - 1.60
   * - off bank switch drain to source, peak
     - 1.21
     - 1.12
     - 1.09
     - 1.24
   * - off bank plate, lowest
     - -0.021
     - -0.022
     - -0.023
     - -0.021
   * - pair saturation margin at the gate peak
     - -0.45
     - -0.59
     - -0.53
     - -0.23
   * - tail node when the swing passes 10 mV
     - 0.34
     - 0.22
     - 0.36
     - 0.35

The pair's drain to gate and the varactor's gate to body exceed the 1.8 V rating at every corner,
most at ff_hot (2.56 V), and the varactor's gate to body peaks at tt (2.39 V). The saturation margin is Vds - (Vgs - Vth) at the gate peak, with Vth
from a grounded-source probe, so it is pessimistic by the tail's body effect. The pair is in
triode at its current peak on the large-swing codes, most at ss_cold, where the amplitude follows
the supply. The off bank plates stay within 23 mV of ground at enable, so the switches' junctions
are never forward-biased.

Phase noise and class-C gain
----------------------------

The phase noise at 1 MHz offset is an estimate, not a periodic noise analysis, which ngspice
does not have. The equivalent tank noise current comes from .noise at the operating point at the
small-signal resonance, the charge swing from the transient amplitude, and the two are combined
with an impulse sensitivity of mean square 0.5. The pn bench of the CI run of 2026-12-24 (tt, extracted
core, code 4 at VTUNE 0.9 V) gives 22.6 pA/rtHz and a differential amplitude of 1.55 V at
2366 MHz, for an estimate of -125.8 dBc/Hz against the stretch row's -112 dBc/Hz. VVARB's own
noise is not in the estimate, which is why its source must stay under 7 nV/rtHz at 1 MHz.

The class-C gain is the differential amplitude with the tail MIMs over that without them, at
equal tail current (classc bench, code 4, VTUNE 0.9 V, extracted core). It reads 0.33, 0.16,
0.39 and 0.54 dB at tt, ss_cold, ss_hot and ff_hot, short of the 2 dB stretch row at every
corner (0.80, 0.60, 0.66 and 0.91 dB on the first drawn core). The pair's triode limit at the
current peak and the tail's headroom at start-up cap the swing at 1.62 V, and the tail mirror's
cascode holds the common source even without the tail MIMs, so the reference is itself partly
class-C. With the mirror output replaced by an ideal 7 mA source the gain was 2.03 dB at tt on
the schematic of the first cut. The analysis and its three attempts are
in the design notes (Class-C operating point).

Layout
------

kinvo_core (pair, tail, varactor and bank) is drawn by ``layout/kinvo_core.py`` with klayout.db.
The cell is 135.7 um by 271.5 um (36,837 um2). The tank axis is its line of symmetry, and TANKP
and TANKN run as a pair of met5 buses from the coil ports at the top edge, widening into met5
planes over the bank, which sits next to the ports. The centring capacitance is two floating MIMs
in antiparallel between TANKP and TANKN, and each bit of the bank is a row of unit MIMs a side
with its differential switch on the axis between the plates. The code drivers sit on the axis
under met4 shields tied to VSSA, behind a substrate tap fence. The varactor's gate fingers are
contacted at both ends. The pair is two rows of A A B B fingers in a substrate guard ring, the
second row starting with B, so it is common-centroid in both directions, and each row is closed
by a dummy gate at both ends. The tail mirror lies below it, with its output and cascode rows
split in two halves about the reference devices, dummy gates at both ends of each reference device
and at the outer end of each half.

.. image:: kinvo_core.png
   :alt: layout of kinvo_core

``signoff run signoff/core.toml`` checks the cell with zero errors in the kit's KLayout deck and in
Magic's full rules, an LVS match with netgen against ``spice/kinvo_core.sp``, a capacitance-only
extraction, and the row core_amplitude (the extracted core with the lumped coil, code 7 at VTUNE
0.2 V, at least 0.4 V single-ended at every corner). On the extracted netlist with its parallel
fingers merged the row reads 0.659, 0.743, 0.562 and 0.591 V at tt, ss_cold, ss_hot and ff_hot in the CI run of
2026-12-24. The detector, the buffers and the sequencer are not drawn.

The transient rows run on the capacitance-only extraction, so their validity for the drawn
wiring rests on the AC rows of ``signoff run signoff/core_rc.toml``, which extracts the core
with Magic's wire resistance. Its tankloss bench drives TANKP against TANKN with no coil and
reads the core's admittance.

.. list-table::
   :header-rows: 1
   :widths: 40 16 11 11 11 11

   * - figure (resistance extraction)
     - limit (own rows)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Q across the tank at 2.44 GHz, code 0, VTUNE 0.9 V, pair unbiased
     - at least 50
     - 69.4
     - 75.8
     - 70.8
     - 64.1
   * - the same, code 7
     - at least 50
     - 60.1
     - 66.8
     - 51.9
     - 53.4
   * - start-up margin, code 7 at VTUNE 0.2 V
     - at least 1.8
     - 2.37
     - 2.45
     - 1.92
     - 2.21
   * - start-up margin, code 0 at VTUNE 1.6 V
     - at least 1.8
     - 3.51
     - 3.54
     - 2.94
     - 3.37

The start-up margin is the pair's -G over the coil's and the unbiased core's G, each taken at
the case's own small-signal resonance with the coil. Magic's antenna check of the drawn core
(bench antenna of ``signoff/kinvo.toml``) finds no violation. signoff itself runs no antenna
rules.
