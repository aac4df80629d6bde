Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix that stands
in the sources now. Figures are from schematic runs of ``signoff sim`` at the corner named.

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
   With Rb = 30 kOhm the pair gates were still 110 mV below VGB 50 ns after enable. Rb is now
   15 kOhm, about 7 ns with the coupling capacitor.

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

vlnggen output name
   ``ngspice vlnggen`` names its library after the first ``.v`` source, so SystemVerilog sources
   give a file named ``.so``. The Makefile renames it.
