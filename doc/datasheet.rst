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
which runs ``signoff run`` on each configuration and the review bench osc (``make review``). In
the extracted runs kinvo_core (pair, tail, varactor and bank) is simulated from its layout,
extracted by Magic with capacitance only and with its parallel fingers merged, while the
detector, the buffers and the bench parts stay schematic and the sequencer's digital wrapper is
co-simulated from its RTL with the kit's functional cell models. The tank-loss rows of the layout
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
     - keeps supply pushing under 40 MHz/V (push bench, row pushing_vvarb_tracking)
   * - noise density at 1 MHz
     - at most 7 nV/rtHz
     - keeps its share of the phase noise under that of the tank

Operation
---------

With EN low the macro draws leakage only. The IBIAS switch is open, the mirror and pair gates are
pulled to VSSA, the bank's bottom-plate bias is off, the buffers break their feedback and cut the
crowbar path, and CLK_REF is stopped by a kit clock-gate cell (sky130_fd_sc_hd__dlclkp_1) ahead
of the sequencer and the comparator clock.

The sequencer sits in a digital wrapper of kit cells, placed beside the analog macro:

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - instance
     - cell
     - function
   * - en_buffer, det_buffer
     - buf_1
     - input buffers
   * - clock_gate
     - dlclkp_1
     - CLK_REF gated by EN
   * - comparator_gate
     - dlclkp_1
     - comparator clock gated by DET_CLK_EN
   * - comparator_buffer
     - buf_2
     - DET_CLK
   * - bias_driver, bias_inverter
     - buf_4, inv_4
     - BIAS_EN, BIAS_ENB
   * - clock_enable_driver, ready_driver, timeout_driver
     - buf_2
     - DET_CLK_EN, READY, TIMEOUT

EN enables the bias at once, without a synchroniser, because a synchroniser would spend up to two
reference cycles of the wake-up budget. The gated reference clock starts at the first rising edge
of CLK_REF after EN. The state machine leaves reset through a two-flop synchroniser and starts
the comparator clock. DET is resynchronised by two flops that leave reset one edge after the
state machine, on the comparator's first decision.
READY is asserted once DET has been high for four consecutive reference cycles, and the hold
restarts whenever DET falls. TIMEOUT is asserted when READY has not been asserted 64 reference
cycles after reset release, whatever DET does. READY and TIMEOUT hold until EN falls.

DET_CLK is CLK_REF after the two clock gates. Each gate's latch follows its enable only while its
clock is low, so DET_CLK carries whole pulses only, the first on the third gated edge and the
last on the edge of READY or TIMEOUT. The comparator's latch is held clear while DET_CLK_EN is
low, so that last decision never reaches DET, and no comparator clock reaches the tank of a
qualified clock. If EN falls while CLK_REF is high, DET_CLK stays high until CLK_REF falls.

The detector's SR latch is reset-dominant and held clear while its clock is disabled, so a DET
left from an earlier enable can never start the hold.

Two conditions of use follow from the design. CLK_REF must run whenever EN is high, because
without it neither READY nor TIMEOUT can rise while the bias draws its full current. EN must be
low while VDDD ramps, because the state machine is otherwise released from an unknown state.

Wake-up timing
--------------

Enable to READY is counted in edges of the gated reference clock, whose first edge is the first
rising edge of CLK_REF after EN. The state machine is released on the second edge, the
comparator makes its first decision on the third, when the DET synchroniser leaves reset, DET
passes the synchroniser by the fifth edge, and the hold of four ends on the ninth. A tank that
swings before the third edge therefore gives READY on the ninth edge, and TIMEOUT comes on edge
66. The tank reaches 90% of its swing at most 64.5 ns after EN (startup row, ss_hot), before the
first decision, so enable to READY is set by the reference clock and by the phase of EN against
CLK_REF.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - step
     - gated edge
     - time after the first gated edge (ns)
   * - first gated edge, 0 to 31.25 ns after EN
     - 1
     - 0
   * - release of the state machine
     - 2
     - 31.25
   * - first comparator decision
     - 3
     - 62.5
   * - DET through its synchroniser
     - 5
     - 125
   * - end of the four-cycle hold, READY
     - 9
     - 250

At tt, EN must lead a CLK_REF rise by at least 0.39 ns for the EN clock gate to pass that edge
(a deck of the kit's buf_1 and dlclkp_1 with the routed EN load, EN stepped in 1 ps), and an EN
that leads by less waits for the next edge. The slowest phase is therefore EN just inside that
window. At tt EN to READY is 282.8 ns with EN 0.38 ns before an edge, 282.2 ns with EN 0.2 ns
after an edge (the phase of every wake row) and 252.1 ns with EN 1 ns before an edge (wakephase
bench), from ``signoff sim`` at 0.38 ns and the CI run of 2026-12-24 for the other two (extracted
core). The slowest phase costs 0.6 ns more than the rows' phase, so the rows keep theirs.

.. image:: wake.png
   :alt: EN, tank amplitude, DET and READY against time at tt

The figure shows the wake bench's nominal run at tt in the CI run of 2026-12-24 (``make
doc/wake.png``), with EN raised 0.2 ns after a rising edge of CLK_REF. DET falls at READY,
because the comparator's latch is cleared when DET_CLK_EN falls. The tank's cycle-by-cycle
frequency after READY stays within 0.0011% of its final frequency at every corner
(f_excursion_pct of the wake bench), so no comparator clock kicks the tank once READY is
asserted.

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
     - 2685.9
     - 2796.8
     - 2576.8
     - 2587.2
     - extracted
   * - least overlap of adjacent codes (MHz)
     - at least 20
     - 78.2
     - 90.1
     - 70.3
     - 66.7
     - extracted
   * - single-ended tank amplitude, least over the amp cases (V)
     - at least 0.4
     - 0.659
     - 0.743
     - 0.562
     - 0.591
     - extracted
   * - start-up to 90% of final amplitude (ns)
     - at most 500
     - 60.4
     - 54.7
     - 64.5
     - 53.1
     - extracted
   * - enable to READY (ns)
     - at most 500
     - 282.2
     - 282.3
     - 282.2
     - 282.2
     - extracted
   * - frequency at READY against final (%)
     - at most 0.1
     - 0.019
     - 0.020
     - 0.024
     - 0.015
     - extracted
   * - CKP frequency, VTUNE 0.9 V, code nearest 2.44 GHz (MHz)
     - 2380 to 2500
     - 2463.4
     - 2445.2
     - 2410.5
     - 2416.9
     - extracted
   * - supply pushing, VTUNE 0.9 V (MHz/V)
     - at most 40
     - 5.0
     - 0.03
     - 9.7
     - 6.4
     - extracted
   * - supply pushing, VVARB following VDDA by 0.2 V/V (MHz/V)
     - at most 40 (own row)
     - 23.7
     - 28.5
     - 18.8
     - 21.4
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
     - 0.105
     - 0.091
     - 0.032
     - 0.065
     - model against extracted
   * - model frequency against the transistors, codes 0, 4 and 7 at VTUNE 0.2 and 1.6 V (%)
     - at most 1 (own row)
     - 0.42
     - 0.32
     - 0.47
     - 0.53
     - model against extracted
   * - model KVCO against the transistors, fitted code, VTUNE 0.9 V (%)
     - at most 10 (own row)
     - 4.9
     - 1.3
     - 8.7
     - 8.2
     - model against extracted

The frequency at READY is the larger of its error against the run's own end, 150 ns after READY
(at most 0.0003%), and against the settled frequency of a kicked run at the same code.
At ss_cold the push bench's two supplies, 0.1 V apart, give frequencies 0.003 MHz apart.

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
     - 8.72 (8.61 with the schematic core, ``make supply-schematic``)
     - extracted
   * - power-down current at ff_hot, sequencer excluded (uA)
     - at most 2
     - 0.041
     - extracted
   * - enable to READY under mismatch, worst of 8 samples at tt (ns)
     - at most 500
     - 282.2
     - extracted
   * - frequency at READY under mismatch, worst of 8 samples at tt (%)
     - at most 0.1
     - 0.020
     - extracted
   * - enable to READY with EN 1 ns before an edge, tt (ns)
     - at most 500 (own row)
     - 252.1
     - extracted
   * - frequency at READY with EN 1 ns before an edge, tt (%)
     - at most 0.1 (own row)
     - 0.019
     - extracted
   * - second enable to READY after an enable cut with DET set, tt (ns)
     - at most 500 (own row)
     - 274.3
     - extracted
   * - READY after the second enable's swing, tt (ns)
     - at least 125 (own row)
     - 232.6
     - extracted
   * - DET when the first enable is cut, tt (V)
     - at least 0.9 (own row)
     - 1.8
     - extracted
   * - detector threshold, worst of 30 mismatch samples at tt (V)
     - at most 0.36 (own row)
     - 0.300
     - schematic
   * - bank step from code 3 to 4 over the mean step, tt
     - 0.8 to 1.2 (own row)
     - 1.006
     - schematic
   * - failed checks of the sequencer's logic bench
     - 0
     - 0
     - RTL
   * - unknown outputs after reset (Icarus)
     - 0
     - 0
     - RTL
   * - failed checks of the logic bench on the routed netlist
     - 0 (own row)
     - 0
     - routed netlist
   * - routing and antenna violations of the digital wrapper
     - 0
     - 0
     - OpenROAD, sky130hd
   * - worst setup and hold slack of the digital wrapper, slow and fast, 5% derate (ns)
     - at least 0
     - 3.762 and 0.156
     - OpenROAD, sky130hd
   * - antenna violations of the drawn core (Magic)
     - at most 0 (own row)
     - 0
     - layout

The detector threshold must stay under the least amplitude, 0.562 V at ss_hot. Before the detector's clock-gating
devices moved to the digital wrapper, the 30 samples run at ss_hot gave a worst threshold of
0.347 V. That run was not repeated since.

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
width that describes the varactor branch at the oscillation amplitude. The frequency is that of the lumped coil (2 nH differential, 3.07 ohm series loss in all)
with this capacitance, times a large-signal ratio that varies linearly with VDDA. The
differential amplitude is k times the tail current times Rp, where Rp is the coil's parallel loss
at the frequency in parallel with the loss of the rest of the tank, and the tail current also
varies linearly with VDDA. The output phase is integrated with ddt on an internal node held at
zero at time zero, so a DC sweep gives FGHZ and AMP without a transient. The model has no triode
limit of the pair and no start-up, so it gives the settled oscillation only.

The model bench (``python3 -m kinvo.model model``, bench ``model`` in ``signoff/kinvo.toml``)
measures the parameters on the analog macro with the extracted core at the same corner. AC runs
at the operating point, with the coil's own response taken out of the differential admittance,
give the capacitance of every code at VTUNE 0.9 V and of code 0 at VTUNE 0 to 1.8 V in 0.1 V
steps. The same runs with the bias source off give the tank loss without the pair's negative
conductance, and a run of the core without the buffers and the detector gives their load.

The VTUNE sweep also records the voltage of the varactor gates against that of the tank. The
tank capacitance falls linearly with this ratio, and the slope is the coupling capacitance
(1.86 pF per side at tt), from which the capacitance of the gate node at each VTUNE follows. The
gate swings by about 0.5 V, more than twice the width of the small-signal curve, so the model's
C(VTUNE) is the capacitance of the branch at the fundamental. It is worked out for the
single-ended amplitude of the fitting transients, with the gate held at its bias on average by
its resistor, and the tanh is fitted to it.

Two transients at the code nearest 2.44 GHz, with AC runs at the same two supplies, give the
large-signal ratio, its supply slope, the supply coefficients of the capacitance and the tail
current, and k. The fitting supplies lie 0.05 V either side of nominal, moved 0.1 V inwards
where one would leave 1.62 to 1.98 V, so every run is inside the supply range and none shares a
supply with the runs that judge the pushing.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - corner
     - nominal (V)
     - fitting supplies (V)
     - pushing judged between (V)
   * - tt
     - 1.80
     - 1.75, 1.85
     - 1.80, 1.90
   * - ss_cold, ss_hot
     - 1.62
     - 1.67, 1.77
     - 1.62, 1.72
   * - ff_hot
     - 1.98
     - 1.83, 1.93
     - 1.98, 1.88

No parameter is fitted from the transients that judge the model. The eight codes at VTUNE 0.9 V
and nominal supply give the row model_freq. Codes 0, 4 and 7 at VTUNE 0.2 and 1.6 V give the
project's own row model_freq_ends (at most 1%). The fitted code at VTUNE 0.8 and 1.0 V gives the
transistors' KVCO at 0.9 V as the frequency difference over 0.2 V, held against the model's
difference between the same points of its DC sweep (own row model_kvco, at most 10%). A run of
the fitted code at the second pushing supply and its nominal run give the transistors' pushing,
and the model's is taken between the same supplies. The amplitude is compared at the seven codes
that the fit does not use, and the worst is given. Every transient starts at the operating point
with the bias on, its tank is kicked with 2 pC at 0.5 ns, and it ends at 60 ns. Its frequency is
taken from the interpolated zero crossings of the last 16 cycles, and its amplitude from the last
10 ns.

The model bench of the CI run of 2026-12-24 gives, at each corner, the model against the
extracted core:

.. list-table::
   :header-rows: 1
   :widths: 10 8 13 15 10 14 16 14

   * - corner
     - code
     - model_freq
     - model_freq_ends
     - model_kvco
     - KVCO, model / transistors (MHz/V)
     - amplitude, model / transistors (V), code
     - pushing, model / transistors (MHz/V)
   * - tt
     - 3
     - 0.105%, code 0
     - 0.42%, code 7 at 1.6 V
     - 4.9%
     - 155 / 163
     - 0.726 / 0.691, 7
     - 2.8 / 2.9
   * - ss_cold
     - 6
     - 0.091%, code 0
     - 0.32%, code 7 at 1.6 V
     - 1.3%
     - 162 / 164
     - 0.792 / 0.780, 7
     - 2.9 / 2.7
   * - ss_hot
     - 1
     - 0.032%, code 7
     - 0.47%, code 7 at 1.6 V
     - 8.7%
     - 155 / 170
     - 0.643 / 0.591, 7
     - 9.0 / 9.7
   * - ff_hot
     - 1
     - 0.065%, code 4
     - 0.53%, code 7 at 1.6 V
     - 8.2%
     - 148 / 161
     - 0.669 / 0.615, 7
     - 6.5 / 6.4

At the fitted code, the model's KVCO is below the transistors' at every corner, and its frequency
at the tuning ends is 0.1 to 0.5% low. The branch calculation alone, without the tanh, gives a KVCO
5 to 8% low, and the tanh's shape error moves this by up to 6% either way. The rest was not traced.
The computed gate swing agrees with a transistor run within 1%, and neither the tank's own waveform
nor the energy integral of the nonlinear tank in place of the fundamental moves the KVCO by more
than 1.5%. The model's amplitude is up to 9% above the transistors' at code 7.

Tuning
------

The tuning curves are records too long for CI's transistor runs, so they come from the model fitted
at each corner. ``make curves`` runs the model bench at the four corners into
``build/signoff/curves`` and draws the figure with ``doc/plot_tuning.py``. The figure shows the
eight codes at tt and the band edges at every corner, code 7 at VTUNE 0.2 V (lowest) and code 0 at
1.6 V (highest).

.. image:: tuning.png
   :alt: model tuning curves of the eight codes at tt with the band edges at every corner

KVCO at VTUNE 0.9 V is given for the fitted code of each corner only, as the transistors' figure
in the model bench's table above. The model's KVCO is held against the transistors at that code
alone (own row model_kvco), and no run of the project compares it at another code, so the slopes
of the other codes' curves in the figure are the model's and give no KVCO of the macro. At the
band edges the model stays within 0.3% of the tune bench on the extracted core: code 7 at 0.2 V
gives 2317.9 MHz at ss_cold against 2324.3 MHz for tune_low, and code 0 at 1.6 V gives 2571.8 MHz
at ss_hot against 2576.8 MHz for tune_high. The figure is drawn from the model bench's CSVs of
the CI run of 2026-12-24 with ``python3 doc/plot_tuning.py doc/tuning.png
build/signoff/kinvo/spec/model``.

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
     - 32.2 nA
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
   * - VDDD, the wrapper's input buffers and drivers
     - 0.0012 uA
     - leakage of the kit cells at the wrapper's pins

The wrapper's clock gates and flops are co-simulated from their Verilog models, so the VDDD
figure holds only the kit cells at its pins, which are transistors. Before the wrapper, with the
clock gate as a transistor cell, VDDD drew 0.29 uA, because the gate's own clock input toggles
with CLK_REF, and 1.45 uA without the gate, because CLK_REF clocked the sequencer's input
buffers.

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
     - 2.04
     - 1.90
     - 2.55
   * - pair drain to source, peak
     - 2.20
     - 2.09
     - 1.94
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
     - 1.88
     - 1.87
     - 1.90
   * - off bank switch drain to body, peak
     - 1.50
     - 1.37
     - 1.34
     - 1.60
   * - off bank switch drain to source, peak
     - 1.21
     - 1.12
     - 1.08
     - 1.24
   * - off bank plate, lowest
     - -0.021
     - -0.022
     - -0.023
     - -0.021
   * - pair saturation margin at the gate peak
     - -0.46
     - -0.58
     - -0.52
     - -0.23
   * - tail node when the swing passes 10 mV
     - 0.34
     - 0.22
     - 0.36
     - 0.35

The pair's drain to gate and the varactor's gate to body exceed the 1.8 V rating at every corner,
most at ff_hot (2.55 V), and the varactor's gate to body peaks at tt (2.391 V, 2.386 V at ss_cold). The saturation margin is Vds - (Vgs - Vth) at the gate peak, with Vth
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

Transformer-decoupled variant
-----------------------------

The variant widens the tuning range by moving the varactor off the tank. The coil is replaced by
a centre-tapped transformer outside the macro. The pair, the bank and the fixed MIMs sit on its
secondary (centre tap at VDDA), and the varactor pair sits directly across its primary, gates on
VARP and VARN and source and drain on VTUNE, with no coupling MIMs and no gate resistors. The
primary's centre tap sets the varactor gates to VVARB. A capacitance C1 on the primary appears on
the secondary as added inductance, L2 (1 + k^2 w^2 / (w1^2 - w^2)) with w1^2 = 1/(L1 C1), so the
base design's loss of half the varactor's swing to its series MIM is avoided. The variant's core,
kinvo_core_tx (``spice/kinvo_core_tx.sp``), holds the base design's pair, tail and bank
unchanged and the varactor of ``spice/kinvo_var_tx.sp``: 370 fingers of 2.5 um and L = 0.8 um a
side. The detector, the buffers and the sequencer are shared. The core is drawn
(``layout/kinvo_core_tx.py``, README section Transformer core) and every figure below is from its
extraction.

The transformer is an assumption of the variant, modelled by ``spice/xfmr.sp``:

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - transformer
     - value
   * - secondary, differential
     - 2 nH, Q = 10 at 2.44 GHz, centre tap at VDDA
   * - primary, differential
     - 1 nH, Q = 8 at 2.44 GHz, centre tap at VVARB
   * - coupling between the windings
     - k = 0.7, common modes uncoupled

The ports differ from the base design's as follows. The other ports are the same.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - port
     - direction
     - variant
   * - VARP, VARN
     - analog
     - primary ends; the primary's centre tap is tied to the VVARB source
   * - VVARB
     - (transformer)
     - 1.2 V at the primary's centre tap, not a macro pin; follows VDDA by at most 0.1 V/V and
       stays under 3.5 nV/rtHz at 1 MHz (the benches model it as 500 ohm)
   * - IBIAS
     - input
     - 70 uA, because the variant's tank has the higher impedance at the top of the band

VVARB is 0.45 V lower than in the base design. The frequency moves with VVARB as with VTUNE, with
the variant's larger KVCO, which is why its source must follow VDDA by at most 0.1 V/V; at 1.2 V
VTUNE 0.9 V lies on the flatter part of the varactor's C-V curve, which keeps the pushing with
VVARB following VDDA under 40 MHz/V, and the varactor's gate to source and drain stays under the
base design's.

Results
~~~~~~~

CI runs the variant's short rows in ``signoff/kinvo_tx.toml``: the tune bench at every corner
(16 kicked runs, the base design's tune deck), with the base design's tune runs beside it at tt
for the range ratio, and the mode bench at every corner. The mode bench runs the amp bench's four
start-ups from the tank's noise and one more at the code and VTUNE whose second mode lies nearest
three times the tank frequency, and AC runs of the tank with the transformer at the same cases.
The stress rows hold the variant to the base design's worst over the four corners in its amp
bench. The figures below are from the CI run of 2026-12-25 (``.ci/run`` on a clean clone,
``signoff run signoff/kinvo_tx.toml``) on the drawn variant core, Magic's capacitance-only extraction with the parallel fingers merged, beside
the schematic detector, buffers and transformer (signoff labels the rows "on the schematic"
because some cells are). The base design's core in the range ratio is its extraction too.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 12 12

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - lowest frequency of the band (MHz)
     - at most 2380
     - 1995.1
     - 2067.0
     - 1931.6
     - 1927.7
   * - highest frequency of the band (MHz)
     - at least 2500
     - 2635.3
     - 2722.3
     - 2537.8
     - 2553.4
   * - least overlap of adjacent codes (MHz)
     - at least 20
     - 265.0
     - 310.5
     - 222.8
     - 224.0
   * - range over the base design's, tt (own row)
     - at least 1.3
     - 1.340 (640.2 against 477.6 MHz)
     -
     -
     -
   * - least single-ended amplitude (V)
     - at least 0.4
     - 0.528
     - 0.561
     - 0.464
     - 0.493
   * - start-up to 90% of the amplitude (ns)
     - at most 500
     - 60.9
     - 63.7
     - 64.3
     - 51.6
   * - start-ups outside the intended mode (own row)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - largest loop gain between 4 and 15 GHz (own row)
     - at most 1
     - 0.568
     - 0.660
     - 0.435
     - 0.503
   * - varactor gate to body, from enable (V, own row)
     - at most 2.391
     - 1.729
     - 1.780
     - 1.649
     - 1.674
   * - varactor gate to source and drain, from enable (V, own row)
     - at most 1.900
     - 1.421
     - 1.434
     - 1.395
     - 1.412
   * - pair drain to gate, from enable (V, own row)
     - at most 2.554
     - 2.372
     - 2.156
     - 1.966
     - 2.532

The stress limits are the base design's worst over the four corners in the amp bench of the CI
run of 2026-12-24 (varactor gate to body 2.391 V and gate to source and drain 1.900 V at tt, pair
drain to gate 2.554 V at ff_hot). The pair's drain to gate is the row with the least margin, at
ff_hot and code 0 at VTUNE 1.6 V, where the tank's impedance is highest (392 ohm). The kicked
tune runs of the variant drift by up to 4.3 MHz over their last 20 ns (ss_cold), against 0.5 MHz
in the base design. The variant's tune runs, and the base design's beside them for the ratio,
take a 9.7 ps step instead of the tune deck's 4 ps. Trapezoidal steps read every frequency
about 0.19% low near 2.6 GHz, so tune_high errs on its safe side: at tt the 4 ps runs gave 1997.2
to 2640.3 MHz and a ratio of 1.3396 against the base design's 480.1 MHz (``signoff run
signoff/kinvo_tx.toml`` of 2026-12-25 before the change).

Drawn core
~~~~~~~~~~

The CI run of 2026-12-25 (``signoff/core_tx.toml`` and ``signoff/core_tx_rc.toml``) on the
drawn kinvo_core_tx (README, Transformer core): DRC and LVS clean, Magic's antenna check with no
violation, and the rows below on Magic's resistance extraction. The amplitude and start-up of
the extracted core with the lumped transformer are the mode bench's rows above, on the same
capacitance-only extraction. The Q rows take the core alone across the tank with its varactor
ports on chokes; the start-up margins take the core with the lumped transformer, so the tank's
conductance holds the primary's and the varactor's loss. The varactor path is the series
resistance between VARP and VARN at 2.44 GHz and VTUNE 0.9 V with the devices' own loss taken
off.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 12 12 12

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - tank_q_code0 (own row)
     - at least 50
     - 75.6
     - 81.3
     - 74.9
     - 70.0
   * - tank_q_code7 (own row)
     - at least 50
     - 53.0
     - 59.3
     - 44.0, missed
     - 46.3, missed
   * - startup_margin_low, code 7 at VTUNE 0.2 V (own row)
     - at least 1.8
     - 2.06
     - 2.16
     - 1.72, missed
     - 1.95
   * - startup_margin_high, code 0 at VTUNE 1.6 V (own row)
     - at least 1.8
     - 3.46
     - 3.78
     - 2.82
     - 3.21
   * - varactor_path_ohm (own row)
     - at most 0.5
     - 0.464
     - 0.497
     - 0.440
     - 0.427

The two missed rows stand in ``signoff/pending``, so ``signoff/core_tx_rc.toml`` ends with
SIGNOFF OPEN, not SIGNOFF PASS. The tank leads cross the varactor from the transformer's ports at
the top edge to the bank, about 100 um of met5 a side, and their resistance takes Q at code 7
under 50 at the hot corners (76.0 at ss_hot with the tank's wiring resistance scaled by 0.01).
IBIAS of 70 uA holds the pair's drain to gate under the base design's, and leaves the start-up
margin at ss_hot at 1.72, under the project's 1.8 but well over 1: the start-ups from noise at
ss_hot reach 90% of their amplitude within 64.3 ns. The attempts are in doc/design_notes.rst,
sections Tank Q of the drawn variant and Pair stress and start-up margin of the drawn variant.

Modes
~~~~~

The coupled tanks have two modes. The mode bench drives TANKP against TANKN with the transformer
attached, at the operating point with the pair unbiased and biased. The intended mode is the
impedance peak between 1.5 and 4 GHz, and its loop gain is the pair's -G over the tank's G
there. The other mode is the largest impedance peak between 4 and 15 GHz. Where it is damped
into no peak it has no frequency of its own, so its row takes the largest
magnitude of the loop gain 1 - Yb/Yu anywhere in that band, which bounds the loop gain of any mode
there. At tt the intended mode's impedance is 260 to 421 ohm and the other mode's at most 63 ohm
at the five cases, and the other mode lies at 2.41 to 2.47 times the tank frequency at VTUNE
0.2 V and 2.98 to 3.37 times at 1.6 V. The bench searches codes 0 to 7 at VTUNE 0.2, 0.5 to 0.9 V
in 0.05 V steps, 1.2 and 1.6 V and takes the case whose ratio lies nearest three (code 6 at
0.75 V at tt, 3.007; code 2 at 1.6 V at ss_cold; code 3 at 0.8 and 0.85 V at ss_hot and ff_hot),
where the start-up from noise lands in the intended mode (2258.7 MHz at tt).

Full sign-off
~~~~~~~~~~~~~

``make signoff-tx`` runs ``benches/kinvo_tx_full.toml``, the specification's locked rows on the
variant with its own tune, amp (the mode bench), wake, pd, push, pn and classc benches and the
shared buffer and sequencer benches. A second full configuration in CI would double its time, so
it runs outside CI. The model row is not built for the variant, because the Verilog-A model has
one tank with C(VTUNE) and the variant's coupled tanks are not modelled; it stands in
``signoff/pending``. The run of 2026-12-25 (``make signoff-tx``, the drawn variant core's
capacitance-only extraction with the fingers merged, 1044 s of its spec check on the 8-core host
beside other runs) ended SIGNOFF OPEN, with model_freq its only open row, and gave:

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - row
     - limit
     - worst, corner
   * - tune_low, tune_high, tune_overlap
     - at most 2380, at least 2500, at least 20 MHz
     - 2069.4 MHz, ss_cold; 2542.2 MHz, ss_hot; 223.6 MHz, ss_hot (tune runs at 4 ps, before the
       variant's tune took the 9.7 ps step)
   * - amplitude, startup
     - at least 0.4 V, at most 500 ns
     - 0.464 V, 64.3 ns, ss_hot (as in CI)
   * - wake_time, wake_time_mismatch (8 samples)
     - at most 500 ns
     - 282.25 ns, ss_cold; 282.2 ns
   * - wake_freq, wake_freq_mismatch
     - at most 0.1%
     - 0.0042%, tt; 0.0057%
   * - function_tt, function
     - 2380 to 2500 MHz
     - 2433.9 MHz; 2428.5 to 2433.9 MHz
   * - supply_current, tt
     - at most 14 mA
     - 6.38 mA
   * - powerdown_current, ff_hot
     - at most 2 uA
     - 0.0428 uA
   * - pushing
     - at most 40 MHz/V
     - 4.24 MHz/V, ff_hot
   * - pushing_vvarb_tracking (own row), VVARB following VDDA by 0.1 V/V
     - at most 40 MHz/V
     - 24.5 MHz/V, ff_hot (15.5 to 24.5 MHz/V)
   * - buffer_loop
     - at least 60 deg
     - 71.3 deg, ss_cold
   * - logic_bench, logic_reset, flow rows
     - as the base design
     - met
   * - phase_noise at 1 MHz, estimate (stretch)
     - at most -112 dBc/Hz
     - -126.4 dBc/Hz, tt (base design -125.8)
   * - classc_gain (stretch)
     - at least 2 dB
     - 0.30 dB, ss_cold (0.30 to 0.67 dB), missed
   * - model_freq
     - at most 1%
     - not built (pending)

The phase noise is estimated as for the base design. The tank's capacitance in the charge swing
is half the slope of the tank's susceptance at the resonance, from the same AC run, because the
variant has no single inductor to divide by.
