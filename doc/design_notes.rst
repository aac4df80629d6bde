Design notes
============

Each entry is a failure met while the macro was built, with its cause and the fix that stands in
the sources now. Figures are from runs of ``signoff sim`` at the corner named, on the schematic
unless the entry says that the core was extracted.

Bias and pair
-------------

Bench bias source too weak
   A plain pfet source of W/L 8/2 gave 55 to 91 uA instead of 100 uA, because sky130 pfets need
   about 1.1 V of source-gate voltage and the output could not reach the IBIAS pin. The bench
   source (``spice/ibias_src.sp``) is now a cascoded low-threshold pfet mirror with a cascoded
   reference branch. It gives 100 uA within 0.7% and over 1 MOhm at tt, ss_cold and ff_hot.

IBIAS switch drop at ss_cold
   A transmission gate in the IBIAS line sat near threshold with the pin at 0.9 to 1.1 V and
   dropped up to 0.24 V. Its pfet half also leaked 1.64 uA at ff_hot. The switch is a single
   low-threshold nfet of L = 0.5 um, which leaks about 10 nA at ff_hot.

Oscillation at 2.67 GHz
   The first tank load assumed less MIM capacitance per area than the kit's 2 fF/um2. The load
   was resized for 2.42 GHz.

Slow gate bias
   With Rb = 30 kOhm the pair gates were still 110 mV below VGB 50 ns after enable. Rb was cut to
   15 kOhm, about 7 ns with the coupling capacitor, and later to 5 kOhm for the bias order at
   enable (see Class-C operating point).

Tail ratio 68 instead of 70
   The output drain sits lower than the input's. The output has 72 unit fingers.

Tuning
------

Power-down leakage of the bank
   The bottom-plate bias headers of L = 0.15 um leaked about 50 nA/um at ff_hot (518 nA in all).
   They are L = 0.35 um (0.76 nA).

Unit Q at ss_hot
   A W = 80 um switch gave a unit Q of 36.5 at ss_hot. The switch is W = 100 um, with the unit MIM
   and fixed capacitors resized to keep the 0.20 pF step.

Varactor too large at 0.9 V
   With the estimated bottom-plate load the varactor read 0.80 pF per side. It was cut to
   W = 420 um with a 30 um coupling MIM.

Band too high at ss_cold
   With 1.80 pF of fixed MIM per side the lowest frequency at ss_cold (cap low, -40 C) was
   2386.4 MHz against the 2380 MHz of tune_low, while the top of the band had 195 MHz to spare at
   ss_hot. The fixed MIM is 1.93 pF per side, which brought ss_cold to 2356.5 MHz and ss_hot's top
   to 2695.6 MHz.

Off plates forward-biased at enable
   The amp bench, read from enable, showed the bottom plates of the off bank units at -0.35 V at
   ff_hot (code 0). The plates start from ground in power-down, and their dividers (100 kOhm per
   side for the LSB) charged them with a time constant near 50 ns while the swing had already
   grown, so the tank pulled them below ground through the unit MIMs. The dividers are now five
   times stiffer (20 kOhm per side for the LSB, headers five times wider), for a time constant near
   17 ns at a cost of 45 uA per off unit while enabled. That alone left -0.35 V at ff_hot, because
   the swing overshot to 1.2 V in the first 25 ns. The overshoot went with the bias order of the
   pair (see Class-C operating point).

Detector and buffer
-------------------

Buffer loop pole near 1 MHz at ss_cold
   The feedback transmission gate of 0.42 um was nearly off at the 0.72 V bias point. At 2 um the
   ss_cold crossover is 133 MHz with 71 degrees of margin.

Detector threshold 0.328 V
   The offset resistor was too long. Cutting it from L = 35 to 27 um gave 0.281 V.

Power-down leakage of detector and buffer
   Short-channel pfets in the clock gate, decision inverters, DET driver and the buffer's
   squaring stage leaked 388 nA and 414 nA at ff_hot. They are L = 0.5 um, with a header pfet on
   the squaring stage, for 1.6 nA and 12 nA.

Comparator clock enable changes while CLK_REF is high
   DET_CLK_EN comes from flops on the rising edge of CLK_REF and meets CLK_REF in the detector's
   NAND gate, so it changes a flop delay after the edge, while CLK_REF is high. The first
   comparator pulse after release is therefore short by that delay (a few hundred ps of a 15.6 ns
   high phase), and the enable's fall at READY or TIMEOUT lets a pulse of that delay through. Both
   are left as they are. The short first pulse gives the decision that the DET synchroniser
   samples at its first edge, and the last one comes when the SR latch is already held clear and
   DET no longer counts. A latch-based gate here would move the first decision to the next edge
   and lengthen every wake by a reference cycle. The sequencer's flow does not time this path as
   a clock gate.

Buffer current
   The buffer draws 0.51 mA at tt instead of the 1.2 mA budget. Reaching 1.2 mA needs an input
   stage about 2.5 times wider, and its input capacitance would then pass the 0.1 pF per side that
   the tank budget allows.

Benches
-------

Oscillation before the seed
   The first coil netlist placed its loss resistor on the centre-tap side of one half and on the
   tank side of the other, so the common-mode step at enable gave a differential kick. Both
   halves now read tank, inductor, loss resistor, centre tap. Even then a 0.1 fC seed injected at
   a fixed 80 ns found the tank already oscillating: start-up grew from solver residue once the
   pair had gain. Every transient start-up is now seeded by a trrandom tank noise current that
   runs from time zero.

Four times more time points with the noise seed
   A trrandom source sampled every 4 ps put a breakpoint on every step and cut the average step
   to 0.9 ps. Sampled every 40 ps it still covers the band (the interpolated spectrum is down by
   6% at 2.44 GHz) and costs 30% over a pulse seed.

Power-down current read during discharge
   The first power-down bench read the supply 70 ns after disable and found 5.5 uA at tt. It was
   the bank's bottom plates discharging through their bias dividers (time constant about 40 ns)
   and pulling tank charge through the coil. The pd bench now holds EN low from time zero and
   reads the idle current at 150 to 200 ns. The enable sequence moved to the rewake bench.

Class-C reference altered by instance name
   The classc deck cut the tail capacitors with ``alter`` on their schematic names. The extracted
   core is flat and its devices are renumbered, so the same deck would have failed on the layout.
   classc is now a command bench (``python3 -m kinvo.classc``) that finds every MIM between the
   core's TAIL and VSSA in the netlist that signoff hands it and cuts those.

Inner probes of the extracted core
   signoff does not rename probes of inner nets, so ``v(xdut.xcore.xpair.gatep)`` is missing once
   the core is extracted and the amp run fails. The extraction keeps the schematic's net names
   flattened with underscores, and the amp deck now probes ``xpair_gatep``, ``tail``,
   ``xvar_gatep`` and ``xbank_b0p``.

Core bench at the top of the band
   The first core bench ran code 0 at VTUNE 0.2 V, taken for the bottom of the band, and read
   2573 MHz at tt. Code 0 has the least bank capacitance. The bottom of the band, and so the least
   tank resistance, is code 7 at VTUNE 0.2 V, which the bench now runs.

Rewake run stopped on the extracted core
   With the extracted core the rewake deck stopped 34 ns into its transient with a timestep too
   small at the CLK_REF source, at tt, with a 4 ps maximum step. Gear integration and a tighter
   reltol stopped at the same point. A 3 ps maximum step runs through (t_rewake_ns 243.1,
   ``signoff sim`` at tt, extracted), and the deck now uses it.

vlnggen output name
   ``ngspice vlnggen`` names its library after the first ``.v`` source, so SystemVerilog sources
   give a file named ``.so``. The Makefile renames it.

$isunknown of a concatenation in Icarus
   Icarus 13 returns 1 for ``$isunknown`` of a concatenation whatever its bits hold, while a
   single vector is read correctly, so the first logic bench reported an unknown output in every
   case. The sequencer bench and its reset test now compare each output bit with 0 and 1 on its
   own.

Long benches cut by the default time-out on a slower host
   A ``.ci/run`` on a clean clone of the design that had passed in 2570 s failed on an 8-core
   host of AMD EPYC (Zen 1, 2 GHz): under the full load of ``make test`` every tune run and every
   nominal wake run passed signoff's default 30 minutes, against about 12.5 and 14 minutes on
   the host of the passing run, and their rows had no value. The same design, decks and seeds
   run there, only slower (the wake bench alone at tt with the schematic core took about 17
   minutes, with ``make build`` before it and the machine otherwise idle). The long benches (tune, wake, wakephase, model, push,
   pushvarb, amp) now set ``minutes`` in ``signoff/kinvo.toml`` to at least twice their run time
   on that host. The next ``.ci/run`` there gave every figure as before, and then the review
   bench rewake passed 30 minutes, so it has its own time-out as well. No deck, step or window
   changed.

CI past its two-hour limit
   The project's CI stopped the next ``.ci/run`` at its limit of 7200 s, before
   ``signoff/kinvo.toml`` had finished. The benches then took an estimated 30,000 core-seconds on the
   slower host, and most of it was simulated time that no row needs. The tune bench grew each of
   its 16 runs from noise for about 60 ns before it read 12 ns of settled swing. The push
   benches waited 600 ns for the bias after enable and 300 ns after the supply step. The model's
   ten transients grew from noise too, the nominal wake runs went on 1 us past READY, and the
   core bench of ``signoff/core.toml`` simulated Magic's netlist finger by finger, about seven
   times as slow as the merged one. Tune, push and the model's transients now start at the
   operating point with the bias on and kick the tank with 2 pC (``benches/kicked_on.sp``).
   They judge no start-up, and the bias starts settled, so the frequency settles with a time
   constant of about 20 ns after the kick. Tune runs 60 ns a case, the model 60 ns, and push
   two runs of 100 ns, one at each supply. The nominal wake tail is 400 ns, core.toml simulates
   the merged extraction, and ngspice uses KLU (about 14% faster on the analog macro). The
   benches that judge start-up (amp, wake, core) keep their noise seed. At tt on the slower
   host (``signoff sim``, extracted core) the tune bench took 430 s instead of 778 s, push
   105 s instead of 482 s, the model bench 330 s instead of 652 s, the nominal wake run 461 s
   instead of 980 s and the core bench 69 s instead of 717 s, and the figures moved by at most
   0.5 MHz/V (pushing at ss_hot, 24.2 against 24.0) and 1.2 MHz (tune_high at ss_hot).

Noise analysis under KLU
   With KLU in the configuration's options, ngspice refused the pn bench's ``noise`` analysis
   ("Noise simulation is not (yet) supported with 'option KLU'"), so the first CI run with KLU
   had no phase-noise figure. The pn deck selects ``option sparse`` at the top of its control
   section, which gave -125.3 dBc/Hz at tt as before.

Second transient of the push bench
   The first two-run push bench altered VDDA between two transients of one control section
   without a ``reset``. The second run then swung 2.1 V differential 20 ns in, against 1.6 V in
   the first, and its frequency still moved 12 MHz in its last 20 ns, for a pushing of 117 MHz/V at
   tt. A ``reset`` before each run's ``alter`` gives 10.2 MHz/V, against 10.1 from the earlier
   stepped run.

Extraction before the merged netlist exists
   Once ``signoff/core.toml`` named the merged netlist as its ``extracted`` netlist, ``make``
   could no longer extract the core through it, because signoff wanted that file before it was
   made. The configuration takes the path from its variable ``merged``, and the Makefile
   extracts with ``-D merged=``.

Every searched bench ran its transient twice
   The code search guessed the ratio of the large-signal frequency to the small-signal
   resonance as 1.019, the figure of the first drawn core. The redrawn core gives 1.011 at tt,
   so the guess chose code 3, the transient at code 3 moved the choice to code 2, and the wake,
   wakephase, push and pushvarb benches each ran their transient twice at tt (the wake bench
   took 673 CPU-s there). The search now measures the ratio with a kicked run of 60 ns at the
   guessed code, chooses again until the choice stays, and runs the bench's own transient once.
   The guess is 1.011. At tt the wake bench took 392 CPU-s and gave the same figures, and push
   and its VVARB case, now one bench sharing the run at nominal supply, took 129 CPU-s against
   268 for the two benches.

Detector runs that end before 60 ns
   While the det bench was shortened, every run that ended between 46 and 58 ns, or whose enable
   fell there, stopped with a timestep too small at that time (at vclken or at the comparator's
   clock node), with or without KLU, and with the enable as a pulse or a PWL source. Runs ending
   off the 4 ps step grid (48.0013 ns) ran through, as did runs ending at 60 ns or later. With
   the first clock edge at 12 ns and runs of 48 ns, 3 of the 30 mismatch samples read one
   bisection step (9.4 mV) higher than the runs of 110 and 160 ns, because the decisions fell at
   another phase of the rectified ripple. The deck therefore keeps the decisions at 33.25 and
   64.5 ns and ends its runs at 70 ns, and the run that checks the clear cuts the enable at 70
   ns. Its 30 mismatch samples gave the same threshold in every sample as the runs of 110 and
   160 ns (worst 0.309 V at tt), in 1044 CPU-s against 1683 (``signoff sim`` with 30 samples,
   both under the same load).

Wakephase stopped at a digital event on the step grid
   The first CI run with the co-simulated wrapper stopped the wakephase run at 43.324 ns with a
   timestep too small. That is the time at which the wrapper's outputs followed CLK_REF's second
   edge by the co-simulation's delay of 1 ns, a whole number of 4 ps steps, so the event fell on
   the solver's step grid. Moving CLK_REF by 0.1 ns moved the failure with it. In runs of the
   same deck cut short to 50 or 60 ns, a maximum step of 3, 3.9 or 5 ps ran through, a delay of
   0.99 or 1.01 ns passed the event (and stopped at the run's own end of 50 ns, itself on the
   grid), and a delay of 1.0037 ns ran through to 60.002 ns. Gear integration, minbreak and a
   slower bridge edge stopped at the same time. Every delay of the bridges and of the
   co-simulation is now a fraction of a picosecond off a whole number (10.3 ps at the inputs,
   56.3 ps for a rising EN and 1.0004 ns through the wrapper), so no event falls a whole number
   of steps after another event or a source's corner.

Class-C operating point
-----------------------

The pair conducts only while its gate, at VGB + nA cos(theta), is more than V_on above the
common source, which the tail capacitor holds at V_S through the cycle. Above about 60 uA/um an
nfet_01v8 of L = 0.15 um is nearly linear in overdrive (about 0.43 mS per um), so with a slope G
each device conducts over a half-angle phi set by

.. code-block:: text

   cos(phi) = (V_S + V_on - VGB) / (n A)
   I_T / 2  = G n A (sin(phi) - phi cos(phi)) / pi

The fundamental of such a pulse train over its mean is (phi - sin(phi) cos(phi)) /
(sin(phi) - phi cos(phi)), against 4/pi for a pair that switches the whole tail current. The
class-C gain over an ideal class-B pair is therefore 1.8 dB at phi = 90 degrees, 2.0 dB at 85
degrees and 3.0 dB at 60 degrees, and never more than 3.9 dB. In the first cut at tt the gate
swung 0.47 V against 0.74 V on the tank (n = 0.64) with V_S = 0.49 V and VGB = 1.18 V, which
puts the conduction onset at the mean gate voltage and phi near 90 degrees. These figures are
from a shortened copy of the classc deck at tt that also saves the gate and the tail (schematic).

A narrower pulse needs a larger gate swing or a larger G against I_T, and two limits bound the
bias. At the current peak the pair must stay out of deep triode, A (1 + n) <= VDDA - VGB + V_th.
At start-up the source, VGB - V_GS, must leave 0.3 V for the cascoded tail mirror, which is why
VGB is a replica of pair fingers lifted by 0.3 V. Together they give

.. code-block:: text

   A (1 + n) <= VDDA - 0.3 V - V_ov0

where V_ov0 is the pair's overdrive at its start-up density. DC sweeps of one pair finger in
ngspice (source at 0.4 V, the kit's models at each corner) give V_ov0 between 0.22 V (ss_cold,
0.98 V at 29 uA/um against a V_on of 0.77 V at 0.67 uA/um) and 0.28 V (ss_hot). With n = 0.74
the bound on the single-ended amplitude is then 0.63 V at ss_cold, 0.60 V at ss_hot, 0.72 V at tt
and 0.81 V at ff_hot. The classc point (code 4, VTUNE 0.9 V) swings 0.84, 0.67, 0.77 and 0.69 V
at those corners. Only ff_hot is clear of the bound, and it has the largest gain. Elsewhere the
amplitude is set by the supply and a narrower pulse adds little. Halving the current density
(W = 240 um) lowers V_ov0 by only 0.06 V, while the coupling MIM must double to hold n and the
pair's source capacitance doubles. A lower tail current gives up amplitude at ss_hot, where the
first cut had 0.532 V against the 0.46 V that a 15% margin needs.

The classc row cuts the two tail MIMs but keeps the tail mirror, whose 720 um cascode drain and
the pair's sources still hold the common source at twice the tank frequency, so its class-B
reference is itself partly class-C. With the mirror output replaced by an ideal 7 mA source, the
row reads 1.73 dB for the first cut and 2.03 dB for the kept design at tt, against 0.90 and
1.12 dB with the mirror. The reference amplitude falls from 1.355 V to 1.212 V differential
(``signoff sim signoff/kinvo.toml classc --corner tt`` on copies of the netlists, schematic). A
narrower cascode lowers that capacitance, but at the same cascode gate its source drops and the
output device leaves saturation. With the tail held at 0.3 V, the operating point of kinvo_tail
gives 6.85 mA at tt with 720 um and 6.17 mA with 360 um, and 5.73 mA at ss_hot.

Three variants were run at the four corners. The tail current is 7.0 mA in each, because the
mirror ratio is unchanged. The classc figures of the first cut and of attempts 1 and 2 are from
``signoff sim signoff/kinvo.toml classc --corner C`` with the deck ``benches/classc.sp`` that
the command bench ``python3 -m kinvo.classc`` later replaced (both cut the same two MIMs, and
attempt 3 reads the same to 0.001 dB under either). The amplitude and margin columns are from
``signoff sim signoff/kinvo.toml amp --corner C``. All are from the schematic, worst over the
corners, with the corner in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 8 8 14 14

   * - netlist
     - tt (dB)
     - ss_cold (dB)
     - ss_hot (dB)
     - ff_hot (dB)
     - amp_v (V)
     - pair_sat_margin_v (V)
   * - first cut: W = 120 um in 35 fingers, Cc 12 um square (n near 0.64), Rb 15 kOhm, Ctail
       3.6 pF, replica lift 0.3 V
     - 0.90
     - 0.73
     - 0.78
     - 0.99
     - 0.532 (ss_hot)
     - -0.504 (ss_cold)
   * - attempt 1: 36 fingers, Cc 18 um square (n near 0.81), tail output gate through 6 kOhm
     - 1.07
     - 0.67
     - 0.90
     - 1.22
     - 0.569 (ss_hot)
     - -0.666 (ss_cold)
   * - attempt 2: attempt 1 with Rb 5 kOhm, VGB sourced at 200 uA, Ctail 7.1 pF
     - 1.17
     - 0.75
     - 0.97
     - 1.27
     - 0.569 (ss_hot)
     - -0.663 (ss_cold)
   * - attempt 3, kept: attempt 2 with Cc 15 um square (n near 0.74)
     - 1.12
     - 0.81
     - 0.93
     - 1.21
     - 0.557 (ss_hot)
     - -0.604 (ss_cold)

Attempt 3 is kept because it has the best worst corner and keeps more saturation margin and less
drain-gate stress than attempt 2. Its analog supply in the classc run at tt is 8.54 mA (first
cut 8.42 mA), the extra 0.1 mA being the VGB branch. Against the mirror reference, 2 dB is out
of reach at 1.62 V with a current-source tail. The best worst-corner figure is 0.81 dB, at
ss_cold, and the best figure at any corner 1.27 dB (attempt 2 at ff_hot). The larger n lowers pair_sat_margin_v on the large-swing codes (tt -0.36 to
-0.46 V, ff_hot -0.13 to -0.25 V) and raises the settled drain-gate voltage there (ff_hot, code 0
at VTUNE 1.6 V, 2.42 to 2.54 V), although the figure taken from enable falls (below). The pair's
added capacitance lowers the band by about 0.1%, so the fixed MIMs are unchanged. Tune reads
f_low_mhz = 2353.4 at ss_cold and f_high_mhz = 2695.3 at ss_hot, with overlaps of 98.4 and
75.1 MHz (``signoff sim signoff/kinvo.toml tune --corner C``, schematic).

On the extracted core the row read 1.04, 0.83, 0.88 and 1.13 dB (tt, ss_cold, ss_hot, ff_hot).
With the dummy gates drawn it reads 0.80, 0.60, 0.66 and 0.91 dB (``signoff run
signoff/kinvo.toml --release`` of 2026-12-23). The amplitude row did not move (0.535 V at ss_hot
before and after). The cause of the change was not traced.

Bias order at enable
~~~~~~~~~~~~~~~~~~~~

VGB comes from the pmos reference branch, which conducts only once the mirror input has pulled
its gate down (about 12 ns at ss_cold), and it then charges both pair gates through Rb. In the
first cut the tail mirror came up first, so the tail sat near 0.1 V while the swing grew, the
source then had to follow the gates up by charging the tail capacitor through the pair, and the
swing overshot. At ff_hot the drain-gate voltage reached 3.06 V and TANKP 3.20 V about 22 ns
after enable, against 2.42 V and 2.83 V once settled.

The gate of the tail output device is now fed from the mirror through about 6 kOhm (xrtail), so
the tail current rises after the pair gates. VGB is sourced with 200 uA (xmpr doubled, two
replica fingers and half the lift resistor, so VGB itself is unchanged), and Rb is 5 kOhm so
that the gates follow VGB within a few nanoseconds. A clamp (xofft) holds the output gate low in
power-down, so that a quick re-enable starts in the same order. The figures below are the worst
of the four amp cases, taken from enable (``signoff sim signoff/kinvo.toml amp --corner C``,
schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14

   * - corner
     - tail_start_v (V)
     - pair_vdg_max_v (V)
     - tank_max_v (V)
     - t_start_ns
     - t_bias_ns
   * - tt
     - 0.092 / 0.349
     - 2.703 / 2.314
     - 2.983 / 2.703
     - 26.1 / 58.0
     - 19.2 / 34.3
   * - ss_cold
     - 0.071 / 0.260
     - 2.273 / 2.031
     - 2.694 / 2.557
     - 29.8 / 52.3
     - 25.0 / 34.0
   * - ss_hot
     - 0.104 / 0.365
     - 2.207 / 1.886
     - 2.613 / 2.428
     - 35.2 / 62.3
     - 24.9 / 40.9
   * - ff_hot
     - 0.105 / 0.346
     - 3.059 / 2.543
     - 3.202 / 2.839
     - 24.3 / 50.3
     - 15.2 / 31.3

Each cell gives the first cut, then the kept design. The overshoot is gone, and every worst
figure of the kept design is that of its settled swing. The swing now starts later, and the
worst start-up is 62.3 ns at ss_hot against the 500 ns of the startup row.

At ss_cold the tail is at 0.26 V when the swing grows, short of the 0.3 V the mirror wants,
because the slow pmos reference branch delays VGB there. In a trial at ss_cold (code 0, VTUNE
0.2 V, schematic) a 9 kOhm resistor raised it to 0.36 V, but the supply current was still 12%
short 80 ns after enable. A tail current that is still settling during the READY hold moves the
frequency, so the shorter delay is kept. Even so the swing settles more slowly than in the first
cut, because the output gate approaches the mirror voltage exponentially. At ss_hot the swing of
code 7 at VTUNE 1.6 V still grows by 0.2% between the last two 20 ns windows of the amp run,
where the first cut is flat. The wake rows are not moved by this. The nominal wake run
(``signoff sim signoff/kinvo.toml wake --corner C --samples 0``, schematic) reads t_ready_ns of
243.2, 243.3 and 243.3 and f_err_pct of 0.0007, 0.0001 and 0.0010 at tt, ss_cold and ss_hot, and
idd_ma of 8.65 at tt (8.42 in the first cut).

Layout and extraction
---------------------

Wiring capacitance over the estimate
   The schematic carried about 147 fF per tank node of estimated wiring and bottom-plate load. The
   extraction of the drawn core gives 287 fF on TANKP and 289 fF on TANKN, 317 fF on TAIL and
   58 fF on VGB (``signoff run signoff/core.toml``, extracted). Most of it is met4 over met3 inside
   the MIMs, which Magic counts as wiring in parallel with each MIM, and the combs of the fixed
   MIMs. The MIM top plates are drawn as combs to reduce it. The band moved down by about 1 to 2%
   (tune_low at ss_cold 2353.4 to 2326.7 MHz, tune_high at ss_hot 2695.3 to 2637.6 MHz, schematic
   against extracted, CI run of 2026-12-23), and every tune row still holds.

Latch-up spacing in the tail
   A trial with larger tail fingers broke Magic's LU.2 rule (n diffusion more than 15 um from a
   p tap). A substrate tie now runs between the tail rows.

Replica of two fingers
   The kit's nfet_01v8 with nf = 2 reads about 0.13 V more gate voltage than a single finger at
   the same current density, so the VGB replica of two pair fingers is two single-finger
   instances, drawn as one island with a shared drain.

Extraction six times slower to simulate
   Magic extracts every finger as its own transistor: 821 devices in the first drawn kinvo_core
   against about 120 instances in the schematic. The redrawn core extracts to 946 instances (891
   transistors, 22 MIMs and 33 resistors), which the merge brings to 137 (extraction of the CI
   run of 2026-12-24). The amp bench at tt took about seven times its schematic CPU time,
   and the nominal wake run would have passed CI's limit. ``layout/merge_fingers.py`` now merges
   the fingers of one width that share every terminal into one instance with m = N and the kit's
   mult = N, which scales its mismatch as for N fingers. Merging into one wider device with nf = N
   was tried first and dropped: the kit's nfet_01v8 of w = 6.67 um and nf = 2 carries 78 uA at
   Vgs = Vds = 0.9 V where two single fingers of 3.33 um carry 297 uA (tt, ngspice operating
   point), because the width moves the device to another bin. The core configuration checks the
   merged netlist against the schematic, and the core bench ran in 53 s instead of 574 s.

Dummy gates against the reference devices
   The first layout of the dummies closed both ends of every diffusion, including the inner ends
   of the tail halves, which face the mirror and cascode reference devices across 7 um. Those
   inner dummies broke the lvtn and nsdm spacing to the references and were left unconnected on
   the cascode row (LVS found two extra nets). The tail halves now carry a dummy at their outer
   ends only, and the single-finger references between the halves see the halves' end fingers.
   The redrawn core gives each reference device a dummy gate at both ends, shorted to the strip
   it shares, and draws one nsdm and one lvtn shape across the references and the inner ends of
   the output halves, so no spacing between separate implant shapes is left. The first drawn
   pair, of four islands, had its islands 0.3 um further apart so that each had a dummy at both
   ends. The
   dummy poly is tied to the substrate tap below its row on li, and a dummy pad's contact must
   sit 0.235 um from the p tap (licon.9 with psdm.5a), so the substrate tie under the cascode row
   was lowered by 0.1 um.

Schematic fingers against drawn fingers
   The schematic gives the pair as one instance of w = 120 um and nf = 36. At Vgs = Vds = 0.9 V the
   kit's model gives it 8% more current per finger than 36 single fingers of 3.33 um, which is
   what the layout draws and the extraction simulates. The extracted figures therefore differ from
   the schematic's by more than the wiring alone.

Tank loss in the drawn core
---------------------------

The capacitance-only extraction hid the wiring resistance in series with the tank's capacitors.
The tankloss bench (``signoff/core_rc.toml``, Magic's resistance extraction) drives TANKP against
TANKN with an AC current, the tank nodes held at VDDA through 1 uH, and reads the core's
admittance without the coil. Its rows are the project's own: Q = B/G at 2.44 GHz at codes 0 and
7 (VTUNE 0.9 V, pair unbiased) at least 50, and the start-up margin, the pair's -G over the
coil's and the unbiased core's G at each case's own small-signal resonance with the coil, at
least 1.8 for code 7 at VTUNE 0.2 V and code 0 at VTUNE 1.6 V.

The first drawn core failed all four rows at every corner (``signoff sim signoff/core_rc.toml
tankloss``, before any change):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Q, code 0 (G in mS)
     - 4.03 (6.36)
     - 4.60 (5.17)
     - 3.60 (7.59)
     - 3.57 (7.62)
   * - Q, code 7 (G in mS)
     - 3.44 (10.03)
     - 3.90 (8.04)
     - 3.01 (12.28)
     - 3.04 (12.27)
   * - margin, code 7 at 0.2 V
     - 0.79
     - 0.85
     - 0.63
     - 0.73
   * - margin, code 0 at 1.6 V
     - 1.03
     - 1.10
     - 0.83
     - 0.94

The fixed centring MIMs returned through the bank's VSSA ring and the switched plates reached
their switches through 0.4 um lines and single vias. The core was redrawn in the steps below,
each measured at tt with the same bench. The share of each group of nets was found by scaling
that group's extracted resistors by 1e-3 in a copy of the netlist and rerunning one AC point.

#. Bank: the centring capacitance became two floating MIMs in antiparallel between TANKP and
   TANKN, each bottom plate crossing the axis in its own half of the row to a via stack under the
   other node's met5 plane. Each bit is a row of units a side with its differential switch on the
   axis between the two plates and the ground switches beside it, each plate one met3 sheet with
   via2 over the whole switch band, and the unit top plates reached from met5 planes through
   via4. Q at tt rose to 28.7 (code 0) and 29.8 (code 7), the margin to 1.90 and 3.21.
#. Varactor gates: the MIM top plate was reached through one comb strip and one via stack per
   row. The gate straps are now tapped along their length by met4 risers into a collector that
   meets every strip of the top plate. Q rose to 45.9 and 41.6.
#. Varactor fingers: the poly fingers were the largest remaining share (0.26 mS at code 0).
   They are now contacted at both ends, with each row's fingers reaching the bar of the row
   below. Q rose to 55.7 and 47.2, but code 7 at ss_hot gave 39.9 and the margin there 1.71.
   The fingers were then halved to 2.5 um in four rows (nf = 168), which moved the poly's share
   to 0.07 mS and Q to 67.0 and 52.6 at tt. tankc gives a varactor swing of 0.526 pF per side
   against 0.548 pF with 5 um fingers (tt, schematic).
#. Pair: the A B B A islands sent the differential current along the source line between the
   islands, about 0.8 mS of the pair's -G at tt. The pair is now two rows of A A B B fingers,
   the second starting with B, so every source strip lies between an A and a B gate and the
   pair is common-centroid in both directions. The pair's -G at tt rose from 10.25 to 10.82 mS.
#. Bank switches: with the wiring done, code 7 at the hot corners was still under 50 (44.2 at
   ss_hot, 46.6 at ff_hot). The switches were made 1.5 times wider (bit 0 150 um), which gave
   53.5 and 55.1 there. The bank's average step fell from 0.204 to 0.182 pF at tt (tankc,
   schematic), and the off unit keeps 0.089 pF.

Three trials moved nothing and were taken out again: met5 buses widened to 14 um over the pair
and the varactor (code 7 at tt 0.739 to 0.736 mS), unit top plates of 2 um strips with via4
along each strip (0.736 to 0.731 mS), and bank switch fingers of 5 um instead of 10 um (0.731 to
0.753 mS). Magic lumps each MIM terminal and each finger terminal at one point of its extraction,
so most of the remaining resistance sits in those lumps and not in the wires drawn to them.

After the re-centring below, the rows hold at every corner (CI run of 2026-12-24, Magic's
resistance extraction):

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - Q, code 0 (G in mS)
     - 69.4 (0.41)
     - 75.8 (0.34)
     - 70.8 (0.44)
     - 64.1 (0.48)
   * - Q, code 7 (G in mS)
     - 60.1 (0.63)
     - 66.8 (0.50)
     - 51.9 (0.80)
     - 53.4 (0.78)
   * - margin, code 7 at 0.2 V
     - 2.37
     - 2.45
     - 1.92
     - 2.21
   * - margin, code 0 at 1.6 V
     - 3.51
     - 3.54
     - 2.94
     - 3.37

On the schematic of the redrawn core, the same bench run with ``--schematic``, Q is 72.9 to 91.2
at code 0 and 109.8 to 144.9 at code 7, and the margins are 2.40 to 3.40 and 3.38 to 4.38, so
the wiring still costs about half of the code 7 Q at the hot corners. The transient rows stay on
the capacitance-only extraction, and their validity for the drawn wiring rests on these AC rows.

Antenna diodes that stopped the operating point
   The first fix of the antenna violation on CODE2 put a kit diode cell (diode_2) on each code
   input. On the resistance extraction the operating point then failed in gmin and source
   stepping, and the transient operating point of the biased case had not finished after 30
   minutes; without the three diodes it converged at once in 16 s. The code tracks now hop to
   met4 at the bank's edge instead, and Magic's antenna check finds no violation.

Via4 over a MIM's via3
   The first unit MIMs with a via4 bar along the top edge failed Magic's full rules ("MiM cap
   contact width < 0.32um") wherever a via4 cut overlapped the comb's via3 cuts in part, and the
   unit top plates with via4 along 1.6 um strips failed the same way at 0.1 um between the cuts.
   The comb's via3 columns now stop 1.8 um below the top edge, clear of the via4 bar
   (``mim(..., clear=1.8)``). Bottom-plate straps of the floating halves also had to end 1.34 um
   from the other half's capm (Magic's capm.11).

Band after the redraw
   The redraw added wiring capacitance (TANKP 347 fF and TANKN 340 fF against 287 and 289 fF,
   and 164 fF on each varactor gate against 118 fF) and the wider switches keep more capacitance
   when off, so the band came down by 50 to 80 MHz and narrowed. The centring halves were cut
   from 15.34 to 14.45 um (0.86 pF across the tank). The tune bench on the capacitance-only
   extraction then gives tune_low 2324.3 MHz at ss_cold (2326.5 MHz before), tune_high
   2576.8 MHz at ss_hot (2636.3 MHz before) and an overlap of 66.7 MHz at ff_hot (69.7 MHz
   before). tune_low keeps its margin; tune_high's margin fell from 136 to 77 MHz and the
   overlap's from 50 to 47 MHz, because the wider switches and the varactor's wiring took
   tuning range that a smaller centring capacitance cannot give back without moving tune_low
   past its limit.

Symmetry of the drawn core
   On the capacitance-only extraction of this layout gatep and gaten carry 46.1 and 46.6 fF
   (36.8 and 33.1 fF before), TANKP and TANKN 346.9 and 339.5 fF. The code drivers sit on the
   axis under met4 shields tied to VSSA, with a substrate tap fence between them and the MIMs,
   and their outputs rise on met4 between the buses. Each tank node sees about 2 fF in all to
   the three switch gate lines (TANKP 0.11, 0.97 and 0.90 fF to on0, on1 and on2, TANKN 0.48,
   0.20 and 1.32 fF), against 4.29 fF from TANKN to on1 alone before. The gate lines lie 1 um
   either side of the axis, so each sits nearer one plane.

Sequencer flow
--------------

Flow steps out of order under make test
   The flow bench passed under ``signoff sim`` but failed in CI at once (no rule to make
   ``2_1_floorplan.sdc``). ``make test`` runs the configurations with ``make -j2``, and the
   parent's MAKEFLAGS with its jobserver reached the flow's own make through the environment, so
   the flow's steps ran in parallel and out of order. ``flow/run.py`` now starts the flow's make
   without MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES. The failure was reproduced and the
   fix shown by running the flow bench from a ``make -j2`` recipe.

Do-not-touch marks in the flow
   Marks set on the wrapper's cells before the power grid made global_connect skip them
   (ODB-0383). On the clock gates and a clock buffer they stopped clock tree synthesis
   (ODB-0370), and timing-driven placement removed the unmarked clock buffers. Only the port
   buffers and drivers are now marked, in ``flow/keep_cells.tcl`` after the power grid, the
   wrapper has no clock buffer of its own, and the flow bench checks that every wrapper cell
   reaches the routed netlist.

Co-simulation outputs low at the operating point
   d_cosim starts every output low, so an output that is high in reset stays low at the
   operating point until the first input event. The pd bench then found the macro biased
   (1.42 uA at tt against 0.0013 uA) because BIAS_ENB came from the wrapper. BIAS_ENB is now
   made from BIAS_EN by the kit's inv_4 after the bridge.

Arguments of vlnggen
   ``-D`` options and ``--top-module`` given to ``ngspice vlnggen`` were taken by ngspice
   itself. Verilator's arguments must follow ``--``, and the library is named after the first
   ``.v`` file, here the kit's ``primitives.v``, so the Makefile renames it.

Stale DET sampled on the comparator's first edge
   With the comparator clock gated by a clock-gate cell, the first decision moved to edge 3,
   the edge of the DET synchroniser's first sample, and in the logic bench's stale-DET cases a
   DET left from the last enable gave READY on edge 8. The DET synchroniser now leaves reset
   from a third run_sync stage, one edge later, and READY comes on edge 9.

Setup window of the EN clock gate
   The first sweep of EN against CLK_REF counted the gate's own GATE pin on top of the routed
   27 fF, which already holds it, and put the window's edge at 0.408 ns. Corrected, EN must lead
   the edge by 0.390 ns at tt, and the EN bridge's rise delay (56.3 ps) is set from it.

Model
-----

KVCO of the model from its small-signal C(VTUNE)
   With the varactor fitted to small-signal AC capacitance, the model's KVCO at VTUNE 0.9 V was
   281 MHz/V against 163 MHz/V for the transistors at tt, far outside the 10% row. The
   varactor's gate swings about 0.5 V, more than twice the 0.2 V width of its small-signal
   C(VTUNE). The model bench now reads the coupling MIM and the gate node's capacitance from the
   ratio of the gate's AC voltage to the tank's, works out the branch's capacitance at the
   fundamental for the fitting runs' swing, and fits the tanh to that. The second attempt met
   the row at every corner (``signoff sim`` of each corner). The rest of the error, the model's
   KVCO 5 to 8% low before the tanh fit, was not traced. The computed gate swing agreed with a
   transistor run within 1%, and neither the tank's harmonics nor an energy-integral frequency
   nor the 60 ns settling moved the KVCO by more than 1.5%.

Shorter model transients
   With its transients cut from 60 to 40 ns the model bench took about a third less CPU time,
   but model_kvco at ss_hot rose from 8.70% to 9.79% against the 10% row (``signoff sim``, a
   copy of the project). The model's transients stay at 60 ns.

CPU time of the benches
-----------------------

``.ci/run`` on a clean clone took 289 CPU-minutes at the start of the work of 2026-12-24, more
than the 3 CPU-hours that a 2-core host can run in CI's two hours. Each bench was run alone at tt
with ``/usr/bin/time signoff sim signoff/kinvo.toml BENCH --corner tt -j 1`` (user plus system,
CPU-seconds, on the 8-core host of AMD EPYC with other work beside it), before the changes and
after them. The last column multiplies the CPU time at tt by the runs that ``make test`` makes, so
it leaves out the slower corners, the build and the contention of a full run.

.. list-table::
   :header-rows: 1
   :widths: 30 22 16 16 16

   * - bench
     - runs in make test
     - before, CPU-s a run
     - after, CPU-s a run
     - after, CPU-s in make test
   * - wake, nominal run
     - 4
     - 676
     - 220
     - 880
   * - wake, mismatch sample
     - 8
     - not measured alone
     - 229
     - 1832
   * - wakephase
     - 1
     - 404
     - 214
     - 214
   * - rewake
     - 1
     - 405
     - 324
     - 324
   * - det
     - 30 samples
     - 62
     - 43
     - 1290
   * - amp
     - 4 (8 with the coil fault)
     - 238
     - 174
     - 696
   * - tune
     - 4
     - 309
     - 195
     - 780
   * - model
     - 4
     - 224
     - 411
     - 1644
   * - push (with pushvarb before)
     - 4
     - 268
     - 80
     - 320
   * - classc
     - 4
     - 94
     - 96
     - 384
   * - tankc
     - 1, and 1 under its fault
     - 47
     - 48
     - 96
   * - pn
     - 1
     - 57
     - 61
     - 61
   * - osc (make review)
     - 1
     - 18
     - 18
     - 18
   * - bufloop
     - 4
     - 4
     - 4
     - 16
   * - pd
     - 1, and 1 under its fault
     - 10
     - 10
     - 20
   * - seq
     - 1, and 1 under its fault
     - 1
     - 1.5
     - 3
   * - flow
     - 1
     - 71
     - 86
     - 86
   * - antenna
     - 1
     - 11
     - 10
     - 10
   * - signoff/core.toml, whole
     - 1
     - 189
     - not measured again
     - 189
   * - signoff/core_rc.toml, whole
     - 1
     - 222
     - not measured again
     - 222

The sum of the last column is about 9,100 CPU-s. ``.ci/run`` on a clean clone of the changed code
took 9,753 CPU-s (162.5 CPU-minutes) and 1568 s of wall time, and a second one, after a change
that left every figure the same, 10,496 CPU-s (174.9 CPU-minutes) and 1639 s. The steps, largest first:

- The code search's first guess of the large-signal ratio was stale, so every searched bench ran
  its long transient twice at tt. A kicked run of 60 ns now sets the ratio (Every searched bench
  ran its transient twice).
- The nominal wake runs end 150 ns past READY instead of 400 ns, with the settled frequency of
  the search's kicked run as a second reference for the frequency at READY, and the wake's noise
  seed is a PWL current that ends 150 ns after EN. Without the noise source the first 60 ns of a
  wake run took 20.9 CPU-s against 27.5 CPU-s with it.
- The coil fault reran amp at four corners. The fault in the bank that replaces it reruns tankc
  at tt.
- push and pushvarb share their run at nominal supply, and read 60 ns after the kick instead of
  100 ns. Their drift over the last 20 ns is 0.89 MHz in each run at tt, so the pushing moved from
  4.973 to 4.966 MHz/V and the tracked case from 23.60 to 23.73 MHz/V.
- tune reads 40 ns after the kick instead of 60 ns (30 ns since the transformer variant was added, see below). At tt its figures moved by at most 0.3 MHz,
  with a drift over the last 20 ns of 0.50 MHz.
- amp ends at 120 ns instead of 150 ns, as the core bench does. At tt the amplitude read 0.3% less
  and the start-up 0.5 ns sooner.
- The detector's runs end at 70 ns (Detector runs that end before 60 ns), and rewake stops 10 ns
  after READY.

The model bench doubled, because it now judges the model on transients that the fit does not use.
Its transients stay at 60 ns (Shorter model transients). No row's run and no mismatch sample was
dropped.

CPU time over 3 hours on a slower host
   Two ``.ci/run``\ s of 2026-12-25 on clean clones, with the benches of the 153.6 CPU-minute run
   above and the same figures, took 198.0 and 205.9 CPU-minutes (2690 and 2756 s wall). The cause
   is the host: between the two, ``signoff sim signoff/kinvo.toml wakephase --corner tt -j 1``
   took 284 CPU-s against the 214 of the table above. No fix yet: the bar stands in
   ``signoff/pending`` (ci_cpu_time) until the benches are shortened by design.

Corner crossings
----------------

Each block's shortest bench was run once outside CI at the crossings that the specification's
ranges allow beyond the four sign-off corners, last on 2026-12-24 after the tune and det runs
were shortened and the detector's clock gating moved to the digital wrapper, with
``make crossings`` (``signoff sim benches/crossings.toml BENCH --corner
ff_hot_low,ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot --samples 0``). Slow and cold is the sign-off corner ss_cold. osc, tankc, det and bufloop simulate
their blocks' schematics; tune and pd simulate the extracted core (merged fingers) inside the
schematic macro.

.. list-table::
   :header-rows: 1
   :widths: 22 15 15 15 15 15

   * - figure
     - ff_hot_low (ff, 1.62 V, 85 C, res low, cap high)
     - ss_low_cold (ss, 1.62 V, -40 C, res and cap low)
     - ss_low_hot (ss, 1.62 V, 85 C, res and cap low)
     - ff_high_cold (ff, 1.98 V, -40 C, res and cap high)
     - ff_high_hot (ff, 1.98 V, 85 C, res and cap high)
   * - osc amp_v (V)
     - 0.546
     - 0.691
     - 0.646
     - 0.594
     - 0.578
   * - osc t_start_ns
     - 12.1
     - 7.2
     - 10.8
     - 31.2
     - 34.9
   * - osc vstress_v (V)
     - 1.70
     - 1.81
     - 1.80
     - 1.97
     - 1.95
   * - tankc cvar_swing_pf
     - 0.554
     - 0.489
     - 0.478
     - 0.570
     - 0.554
   * - tankc step_pf
     - 0.216
     - 0.146
     - 0.144
     - 0.219
     - 0.218
   * - tankc step_msb_lsb (0.8 to 1.2)
     - 1.005
     - 1.008
     - 1.009
     - 1.005
     - 1.005
   * - det det_thr_v (V)
     - 0.272
     - 0.234
     - 0.272
     - 0.291
     - 0.328
   * - bufloop pm_deg
     - 91.3
     - 70.2
     - 80.7
     - 94.0
     - 94.0
   * - tune f_low_mhz (at most 2380)
     - 2099.4
     - 2325.2
     - 2326.0
     - 2095.6
     - 2098.3
   * - tune f_high_mhz (at least 2500)
     - 2585.2
     - 2796.8
     - 2788.0
     - 2595.3
     - 2585.8
   * - tune overlap_mhz (at least 20)
     - 67.1
     - 90.1
     - 86.3
     - 69.8
     - 66.6
   * - pd ipd_ua (at most 2)
     - 0.037
     - 0.001
     - 0.005
     - 0.001
     - 0.041

Every block worked at every crossing and no row was missed, so no crossing was added as a row. The
bank's step from code 3 to 4 stays within 1.005 to 1.009 of the mean step at every crossing, as
at tt (1.006), which is why its row runs at tt alone.
The tightest figures are the buffer loop's phase margin at ss_low_cold (70.2 degrees against 60)
and the detector threshold at ff_high_hot (0.328 V, under the 0.36 V that the mismatch row allows
at tt). On the redrawn core tune_low reaches 2326.0 MHz at ss_low_hot, 54 MHz under its limit,
as at ss_cold. Push and wake were not run at the crossings.

Transformer variant
-------------------

The variant's tank is a lumped transformer (``spice/xfmr.sp``): a 2 nH secondary with Q = 10 at
2.44 GHz, a 1 nH primary with Q = 8 and k = 0.7 between the two. Each half of one winding couples
equally to both halves of the other, so the common modes of the two windings are uncoupled. The
pair, tail and bank files are the base design's, unchanged. Every figure below is from ``signoff
sim`` at the corner named, on the schematic variant, with the tune bench's 16 kicked runs of 40 ns
and the mode bench's five start-ups from the tank's noise.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - varactor width against the base design's (VVARB 1.65 V, IBIAS 100 uA)
     - 2.0 times
     - 2.4 times
     - 3.0 times
   * - band at tt (MHz)
     - 2259.9 to 2969.9
     - 2205.3 to 2944.3
     - 2126.5 to 2908.3
   * - range over the base design's 480.3 MHz
     - 1.48
     - 1.54
     - 1.63

The tuning depends on the primary only through L1 C1, so the width sets the band's centre and its
range together, and the centre falls as the range grows. The first cut took three times the
width, as planned.

First cut over the base design's stress (tt)
  At three times the width with VVARB 1.65 V and IBIAS 100 uA the varactor's gate to source and
  drain reached 2.149 V and the pair's drain to gate 2.444 V, against the base design's 1.900 and
  2.341 V at tt. The variant's tank has the higher impedance (282 to 379 ohm against 222 to
  328 ohm), so the same current gives more swing (0.862 V least amplitude at tt against 0.659 V),
  and the primary swings 0.70 V at VTUNE 0.2 V where the base varactor's gate swings 0.45 V
  through its MIM. IBIAS 80 uA alone gave 2.016 and 2.225 V, VVARB 1.40 V alone gave 1.904 V of
  gate to source and drain. The fix takes IBIAS 85 uA and VVARB 1.35 V: 1.760 V and 2.255 V at tt,
  0.713 V of least amplitude.

Function and tracked pushing at ss_cold
  VVARB 0.3 V lower moves VTUNE 0.9 V up the varactor's C-V curve. The full sign-off's push bench
  at ss_cold then found code 7 at 2528.3 MHz at VTUNE 0.9 V, over the function row's 2500 MHz,
  and 42.1 MHz/V of pushing with VVARB following VDDA by 0.1 V/V. A floating centring MIM pair
  across the tank, beside the bank's, lowers the band without the varactor's swing. Push at
  ss_cold, code nearest 2.44 GHz at VTUNE 0.9 V:

  .. list-table::
     :header-rows: 1
     :widths: 30 20 25 25

     * - width, centring MIM halves
       - range ratio at tt
       - frequency at VTUNE 0.9 V (MHz)
       - tracked pushing (MHz/V)
     * - 3.0 times, none
       - 1.61
       - 2528.3
       - 42.1
     * - 3.0 times, 4.5 um
       - not run
       - 2484.3
       - 36.5
     * - 3.0 times, 6 um
       - not run
       - 2452.0
       - 33.3
     * - 2.7 times, 6 um
       - 1.39
       - 2466.2
       - 29.4
     * - 2.7 times, 7.5 um
       - 1.31
       - 2425.4
       - 26.5

  The variant takes 2.7 times the width (1134 um, 454 fingers a side) and 6 um halves, which
  keep 0.09 of range ratio over the row's 1.3. Its least amplitude at ss_hot is 0.587 V.

Power-down transient at ff_hot
  The pd bench of the variant stopped at 0.1 ps with a timestep too small at ff_hot under KLU,
  with reltol 1e-3 and with 1e-4 alike once the centring MIM was added. The pd bench now runs on
  ngspice's sparse solver (``option sparse``), which gives the base design the same 0.0413 uA.

Kicked runs settle more slowly
  The variant's kicked tune runs drift 2.6 to 4.0 MHz over their last 20 ns at tt, against
  0.5 MHz in the base design. The tune rows keep more than 100 MHz of margin, so the runs keep
  their 40 ns in these runs. CI's tune runs were later cut to 30 ns (CPU time with the variant).

Operating point and element order
  Moving the bias sources after the tuning and code sources in the shared fixture, with no
  element changed, made the wake's operating point fail its dynamic and true gmin steps in five
  of eight mismatch samples at tt in a CI run (source stepping found it in four and failed in
  one), while the same samples converged with the old order. The deck text was otherwise the
  same, and the decks converged when run outside signoff's start-up file. The fixtures now keep
  the old order: supplies, bias, tuning and code sources, the coil or transformer, the
  prescaler inputs.

CPU time with the variant
  The variant's configuration adds its tune bench at four corners with the base design's tune at
  tt, and its mode bench at four corners. A clean-clone CI run with it took 176.2 CPU-minutes
  (10,571 CPU-s, 1831 s, on a host loaded by other work). Benches that judge no frequency now run
  at a maximum step of 9.7 ps instead of 4 or 3 ps: det (four mismatch samples gave the same
  thresholds in 44% of the CPU time), amp (0.6567 against 0.6592 V least amplitude at tt, 98
  against 174 CPU-s), classc (0.330 dB at tt, 55 against 96 CPU-s), rewake (same times, 178
  against 324 CPU-s), the core bench and the variant's start-ups. A whole 10 ps step stopped the
  detector bench with a timestep too small, because it falls on the clock's edges. The push
  bench takes its run at nominal supply from the code search's kicked run at the same code, which
  is the same run. The tune runs end 30 ns after the kick instead of 40 ns: at tt f_low and the
  overlap stayed the same, f_high moved by 0.2 MHz, the drift over the last 20 ns rose from 0.50
  to 1.17 MHz, and the bench took 176 against 222 CPU-s.

  With the variant drawn, a clean-clone CI run took 192.1 CPU-minutes (11,523 CPU-s, 1651 s):
  the drawn core's two configurations (DRC, LVS and both extractions, a core bench at four
  corners, the tankloss and varpath decks on the resistance extraction) and the variant's
  benches on the extraction came on top. Alone at tt the variant's tune bench with the base
  design's runs took 331 CPU-s, the mode bench 151, the core bench 51, tankloss 104 and varpath
  72 (each with its own extraction). The core bench is dropped, because the mode bench runs the
  same start-up on the same merged extraction; the varactor path runs in the tankloss deck,
  whose Q cases sweep three points around 2.44 GHz and whose start-up cases 36 points (the
  figures at tt and ss_hot equal the separate decks' to the fourth digit); the variant's tune
  runs take a 9.7 ps step (202 against 331 CPU-s at tt, datasheet section on the variant). The
  largest saving was in the workers: six configurations at the host's default of a worker per
  core ran up to 48 simulations on 8 cores. With 4 workers for ``signoff/kinvo.toml``, 2 for
  ``signoff/kinvo_tx.toml`` and 1 for each core's configuration, the CI run took 157.9
  CPU-minutes (9,476 CPU-s) and 2106 s of wall time.

Drawn varactor of the variant
  Figures are from ``signoff sim`` on the extracted transformer core: the tune bench on the
  capacitance-only extraction with the parallel fingers merged, the varpath and tankloss benches
  of ``signoff/core_tx_rc.toml`` on Magic's resistance extraction. The base design's tune range at
  tt is 480.1 MHz in these runs.

  The first drawn varactor (454 fingers of 2.5 um and L = 0.5 um a side in rows of 42, two bars
  on every row strapped on met1 to met3, a tap between rows, the tank leads on met4 and met5 over
  the channel's VTUNE block) extracted to 0.354 pF from VARP to VTUNE, 0.342 pF from VARP to VSSA
  and 0.186 pF from TANKP to VTUNE, against 0.065, 0.046 and no pF at the base design's
  varactor. The tune bench at tt gave 1988.2 to 2487.5 MHz, a range ratio of 1.040, and
  tune_high missed at tt (schematic: 2120.1 to 2790.0 MHz, 1.395). The path resistance was
  0.39 ohm. The wiring on the primary is fixed capacitance beside the varactor's, which narrows
  its C-V ratio; a wider varactor moves the band down with its range.

  .. list-table:: Attempts on range and band (tune bench, tt and ss_hot)
     :header-rows: 1
     :widths: 52 24 24

     * - drawn varactor
       - band at tt (MHz), ratio
       - f_high at ss_hot (MHz)
     * - first drawn, centring MIMs of 6 um
       - 1988.2 to 2487.5, 1.040
       - not run
     * - one shared bar between rows on met1 with risers to met4 and met5 strips, no taps
         between rows, tank leads on met5 only, no centring MIMs (L 0.5, 454 fingers)
       - 2087.3 to 2687.2, 1.249
       - 2584.3
     * - the same with L = 0.8 um, 370 fingers
       - 2005.5 to 2676.7, 1.398
       - 2574.7
     * - bars with two contact rows at both ends of every row, a tap beside every row, met5
         plane (L 0.8, 370 fingers, VVARB 1.2 V), the design
       - 2002.4 to 2636.5, 1.321
       - 2539.6

  One finger of 2.5 um at VVARB 1.35 V (ngspice, tt, 2.4 GHz) has 10.30 fF at VTUNE 0.2 V and
  2.81 fF at 1.6 V with L = 0.5 um, and 15.98 and 3.58 fF with L = 0.8 um, so with about 1 fF of
  wiring a finger the longer gate keeps the larger ratio.

Varactor path resistance
  The design with one shared bar between rows and no taps between rows met the range but had
  3.56 ohm of path resistance at tt against the row's 0.5 ohm. Scaling the resistors of one net
  by 0.01 in the extracted deck shows where the loss lies. A met5 plane for the gate instead of
  strips and a spine gave 3.16 ohm, met1 across the whole channel between the halves' rings
  2.42 ohm, the rings strapped on met1 and met2 2.25 ohm, a tap between pairs of rows 0.97 ohm
  (gate 0.69, body 0.23, VTUNE 0.04 ohm of it), bars with two contact rows at both ends of every
  finger 0.62 ohm at VVARB 1.35 V and 0.79 ohm at 1.2 V, and a tap beside every row 0.468 ohm
  at VVARB 1.2 V, which was 0.501 ohm at ss_cold. Risers every 1.25 um instead of 2.5 um gave
  0.550 ohm at tt and 0.591 ohm at ss_cold, every 5 um 0.514 and 0.549 ohm, and every 3.75 um
  0.464 and 0.497 ohm, which the design takes. Magic ties the bodies of a column of fingers to
  one node and reaches the taps through the well's resistance, so the body current needs taps
  beside the rows. Rows of 31 um instead of 27 um shortened the tank leads across the varactor but
  raised the path to 0.642 ohm.

Varactor rows and latch-up spacing
  The first rows of 38 fingers (32.7 um) with taps only in the ring failed the kit's LU.2 in
  Magic's rules: 50 places of n-diffusion more than 15 um from a p-tap. Rows of at most 27 um
  fixed it; with a tap beside every row the rule now holds with room to spare.

VVARB of the variant
  With the drawn varactor at VVARB 1.35 V the tracked pushing at ss_cold (VVARB following VDDA by
  0.1 V/V; push bench of ``benches/kinvo_tx_full.toml`` on the capacitance-only extraction) was
  51.6 MHz/V against 40 MHz/V, because VTUNE 0.9 V sat on the steepest part of the
  C-V curve. VVARB 1.2 V moves it to the flatter part: 19.7 MHz/V at ss_cold, with the range ratio
  at tt 1.358 on that layout.

Pair stress and start-up margin of the drawn variant
  On the capacitance-only extraction (mode bench) without the centring MIMs the tank's impedance at code 0 and VTUNE 1.6 V
  (392 ohm at ff_hot) gives the pair 0.914 V of amplitude and 2.572 V from drain to gate at ff_hot
  with IBIAS 72 uA (2.816 V at 85 uA with VVARB 1.35 V; 2.376 V at 62 uA), over the base
  design's 2.554 V. The start-up margin at code 7 and VTUNE 0.2 V (tankloss bench on the
  resistance extraction) was 1.752 at ss_hot with 72 uA
  and 1.720 at tt with 62 uA, under the row's 1.8. No IBIAS meets both rows. The variant takes
  70 uA, which holds the stress row, and its start-up margin row stands in ``signoff/pending``.

Tank Q of the drawn variant
  Q of the transformer core alone at code 7 was 44.0 at ss_hot and 46.4 at ff_hot (53.0 at tt)
  against the row's 50. Scaling the resistors of TANKP and TANKN by 0.01 in the extracted deck
  gave 76.0 at ss_hot; those of VSSA, VTUNE or the primary moved it by less than 0.4. The tank
  leads cross the varactor from the top edge to the bank, about 100 um of met5 31 um wide a side,
  where the base design's coil meets the bank at its top; met4 under them would sit over the
  channel's VTUNE block (0.186 pF a side in the first drawn varactor) and narrow the range. Rows
  of 31 um shortened the leads to 46.2 at ss_hot and 48.8 at ff_hot but broke the path
  resistance row. The row stands in ``signoff/pending``.
