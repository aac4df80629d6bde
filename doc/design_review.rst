Design review
=============

The plan was reviewed against the specification before design work, by reading and hand
calculation. A second reading of the plan added S1 and S2. The table keeps each fault found, what
was done about it and the run that covers it. Bench names are those of ``signoff/kinvo.toml``.
The benches tankc, rewake and wakephase carry the project's own rows and run in ``signoff
run``, at tt. osc carries no row, and ``make review``, part of ``make test`` and so of CI, runs it
at tt and prints its figures. det carries the project's own mismatch row and runs in ``signoff
run``. Capacitances in the fix column are from the
tankc bench at tt on the schematic (``signoff sim signoff/kinvo.toml tankc --corner tt``); the
failing cases keep the figures of the review's hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The bank step was budgeted as the MIM value. Off units keep about 0.07 pF, so the real
       step was 0.074 pF and the band missed both ends.
     - breaks tune rows
     - Step budgeted as C_on - C_off: 0.268 pF unit, 0.068 pF off, 0.200 pF step; fixed MIM
       1.93 pF per side.
     - tune at every corner; tankc (tt) prints cunit_on_pf, cunit_off_pf, step_pf and the bank per
       code, and its row bank_msb_step holds the step from code 3 to 4 within 0.8 to 1.2 of the
       mean step
   * - R2
     - The span relied on the small-signal varactor swing and an 11% MIM corner without its edge
       term. ss_cold then bottomed at 2.385 GHz and an overlap fell to 24 MHz.
     - breaks tune_low, erodes overlap
     - Code 4 centred near 2.42 GHz, varactor swing of at least 0.40 pF per side after
       large-signal averaging, MIM corners taken from the kit with their edge term.
     - tune at every corner; tankc (tt) prints cvar_02_pf, cvar_09_pf, cvar_16_pf and
       cvar_swing_pf
   * - R3
     - A seed at EN decays with the 1 ns tank time constant before the pair has gain, and
       start-up is then set by solver residue.
     - risks wake rows
     - Every transient whose start-up is judged is seeded by a trrandom tank noise current
       running from time zero, with the density 4kT/Rp taken at Rp = 500 ohm and at -40 C in the
       decks (the corner's temperature in the wake commands), so it stays under the thermal noise
       of any tank here. In the wake commands the same samples are drawn from the run's seed into
       a PWL current that ends 150 ns after EN, past every start-up, because the 40 ps samples
       cost about 30% of the run's time. The tune and push benches and the model's transients judge no start-up.
       They start at the operating point with the bias on and kick the tank once with a 2 pC
       current pulse (``benches/kicked_on.sp``), and each prints its frequency drift over its
       last 20 ns.
     - amp, wake, core; amp prints seed_thermal_ratio
   * - R4
     - A seed written as .ic is held through the operating point and stores about 30 kT in the
       coil.
     - breaks the seeding rule
     - No .ic anywhere. Start-up grows from the noise seed of R3. The kick of the benches that
       judge no start-up is a current pulse, not an initial condition.
     - amp (t_start_ns from enable)
   * - R5
     - Power-down clamped the bias pins: the IBIAS diode sank the bench source's 100 uA and
       clamped varactor gates drew VVARB/Rv.
     - breaks powerdown_current
     - IBIAS opened by a series nfet, varactor gates left on VVARB, the bench source is a pfet
       mirror on VDDA.
     - pd at every corner (row at ff_hot), summing VDDA, IBIAS, VVARB, VTUNE and CODE currents
   * - R6
     - No fixed VGB met both the 0.3 V tail headroom at start-up and the triode limit at the
       gate peak. In triode the amplitude follows VDDA and pushing rises.
     - risks pushing at ss_cold
     - VGB from a replica of two pair fingers at the pair's current density, lifted by 0.3 V.
     - amp prints tail_start_v, pair_vds_at_gate_peak_v and pair_vgs_at_gate_peak_v; push at
       every corner
   * - R7
     - The push step at ss_cold left the supply range.
     - invalid measurement
     - A 100 mV step that stays inside 1.62 to 1.98 V (up at 1.62 and 1.8 V, down at 1.98 V).
     - push (prints vdda_after_v)
   * - R8
     - VVARB = 1.2 V put the varactor midpoint near VTUNE 0.5 V.
     - degrades margin
     - VVARB is 1.65 V from the bench. Varactor gate stress is reported.
     - tankc (tt); amp prints var_vg_max_v and var_vgs_max_v
   * - R9
     - A DET left set by an earlier enable starts the hold at once, so READY rises whether or
       not the tank restarted.
     - false READY
     - Reset-dominant SR latch cleared while the comparator clock is disabled; DET
       synchronisers reset with the state machine; hold restarts when DET falls.
     - rewake (tt): the first enable is cut with DET set, and the rows rewake_stale_det,
       rewake_time and rewake_after_swing hold det_at_cut_v, t_rewake_ns and ready_after_swing_ns;
       det (``signoff run``, tt, 30
       mismatch samples) prints det_clear_ok. seq (logic bench) cuts an enable mid-hold with DET
       left set and expects TIMEOUT from a silent tank, and READY on the normal edge from one that
       restarts.
   * - R10
     - Off bank switches with bottom plates at VDDA see 2.3 to 2.6 V at ff_hot.
     - reliability margin
     - Off plates biased near VDDA/2 from dividers that are off when the unit is on and in
       power-down.
     - amp prints switch_vd_max_v and switch_vds_max_v (code 0 at VTUNE 1.6 V among its cases)
   * - R11
     - With EN high and no CLK_REF the bias runs and neither READY nor TIMEOUT rises; EN high
       while VDDD ramps starts the state machine anywhere.
     - usage hazard, no row
     - None in hardware. The datasheet requires CLK_REF running while EN is high and EN low
       during power-up.
     - seq (logic bench): EN without CLK_REF for 10 us, and EN high while VDDD ramps, each with
       its observed behaviour as the expectation
   * - R12
     - The wake runs alone approached the CPU time of a 30 minute CI.
     - breaks CI time
     - Maximum step 4 ps, noise seed sampled every 40 ps, mismatch wake runs end 150 ns after
       READY, planted faults aim at short benches. Later, after CI passed its two-hour limit on a
       slower host, the benches that judge no start-up were kicked at the operating point and the
       nominal wake tail cut to 400 ns (doc/design_notes.rst, CI past its two-hour limit). The
       CPU time was brought under 3 hours by the steps in doc/design_notes.rst (CPU time of the
       benches).
     - CI wall and CPU time in README.md; CPU time per bench in doc/design_notes.rst
   * - S1
     - The wake bench took its final frequency 150 ns after READY, so a drift with a 300 ns
       time constant would pass the 0.1% row.
     - hides wake_freq misses
     - The nominal wake run at each corner went on 400 ns past READY (first 2 us, then 1 us)
       and took its final frequency there. In a 1 us run at tt (``signoff sim``, extracted core)
       the frequency 0, 150, 300, 400 and 1000 ns past READY stayed within 0.004%. Since the CPU
       work of 2026-12-24 every wake run ends 150 ns past READY, and the frequency at READY is
       also held against the settled frequency of a kicked run of the analog macro at the same
       code, which starts with every bias at its operating point, so a drift of any time
       constant shows. The row's figure is the larger of the two errors (f_err_final_pct,
       f_err_settled_pct). At tt the kicked run sits about 0.015% above the wake run's own end.
     - wake at every corner
   * - S2
     - A DET that rises once and then drops, or toggles, gives neither READY nor TIMEOUT.
     - MCU waits forever
     - TIMEOUT is READY not asserted within 64 reference cycles of reset release; DET neither
       stops nor clears that count.
     - seq (logic bench): DET low for one decision in the hold, DET low at every fourth
       decision, a single DET pulse and DET never, with TIMEOUT on the 64th edge after release

Checked with no fault found: amplitude at the lowest frequency, supply current against 14 mA,
leakage of the devices in power-down, detector threshold against mismatch, pushing through
junction capacitance alone, and the triode limit with body effect.

First cut
---------

The first cut was read as netlists and waveforms, with its block benches rerun at corner
crossings. C1 to C7 are mended in the sources. Unless a row says otherwise, the figures in the test column are from
``signoff run signoff/kinvo.toml`` on the schematic with estimated wire loads (worst of tt,
ss_cold, ss_hot and ff_hot), made just before the core was extracted. The README gives the same
rows on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - The pair was deep in triode at its current peak (tt, code 0, VTUNE 0.2 V: gate 1.70 V,
       drain 0.83 V, tail 0.52 V) and the tail capacitor added only 0.73 to 0.98 dB.
     - the technique delivers little
     - One pass over the operating point, three recorded attempts (doc/design_notes.rst,
       Class-C operating point). Kept: 36 fingers, n near 0.74, Rb 5 kOhm, 7 pF tail MIM, VGB
       sourced at 200 uA. Triode limit and tail headroom cap the swing at 1.62 V, so 2 dB is out
       of reach with a current-source tail.
     - classc at every corner: 1.12, 0.81, 0.93 and 1.21 dB (tt, ss_cold, ss_hot, ff_hot; first
       cut 0.90, 0.73, 0.78, 0.99). amp prints pair_sat_margin_v, the margin to saturation at the
       gate peak (worst -0.60 V at ss_cold, still in triode on the large-swing codes)
   * - C2
     - Stress was read in the last 20 ns. From enable the pair's drain to gate reached 3.06 V at
       ff_hot, TANKP 3.20 V, and the off bank plates swung to -0.35 V.
     - reliability, hidden
     - Every stress figure is taken from enable. The tail output gate is fed through 6 kOhm so the
       tail current follows VGB, and the off-plate dividers are five times stiffer (about 17 ns).
     - amp from enable at ff_hot: pair_vdg_max_v 2.54 V, tank_max_v 2.84 V (the settled swing),
       switch_plate_min_v -0.02 V at every corner, tail_start_v at least 0.26 V (ss_cold)
   * - C3
     - Pushing was read 60 ns after the step while the bias still moved.
     - hides part of a row
     - Pushing is taken between two runs, one at each supply. Each starts at its own operating
       point, so the bias and the off-plate dividers start settled, and its tank is kicked at
       0.5 ns. The frequencies are read over the last 16 cycles before 100 ns, and each run
       prints its drift over the 20 ns before (drift_before_mhz, drift_after_mhz). The first
       repair stepped the supply 600 ns after enable and read 300 ns later. It gave 24.0 MHz/V
       at ss_hot, and the two runs give 24.2 MHz/V there (``signoff sim``, extracted core),
       for less than a quarter of the simulated time.
     - push at every corner, CI run of 2026-12-23 (extracted core): worst 24.2 MHz/V at ss_hot,
       drift over the last 20 ns of each run at most 0.15 MHz
   * - C4
     - The pd figure averaged abs() of each pin's current, so integrator ringing after every
       CLK_REF edge read as 0.87 uA. A broken continuation line dropped the CODE currents.
     - false miss and false figure
     - Each pin's signed mean over four whole reference periods, magnitudes summed, every current
       on one wrdata line and summed in the post (kinvo.measure.mean_over, with its tests).
     - pd at ff_hot, CI run of 2026-12-24: 0.041 uA (VDDA 32.2 nA, IBIAS 7.9 nA, VTUNE 1.2 nA,
       CODE and VVARB under 1 pA)
   * - C5
     - In power-down CLK_REF still clocks the sequencer.
     - product claim
     - CLK_REF passes a kit clock-gate cell (sky130_fd_sc_hd__dlclkp_1) enabled by EN ahead of
       the sequencer's input buffer and the comparator clock buffer. The pd bench prints the VDDD
       current beside ipd_ua.
     - pd at ff_hot (``signoff sim``, extracted core): VDDD 1.45 uA before the gate, 0.29 uA
       after it, the rest being the gate cell's own clock input. ipd_ua 0.041 uA either way
   * - C6
     - VVARB is ideal in every bench, yet moves the frequency about -114 MHz/V.
     - integration requirement missing
     - The datasheet's port table asks of VVARB's source at most 0.2 V/V of VDDA and at most
       7 nV/rtHz at 1 MHz. The push bench runs the stepped supply a second time with VVARB
       following the step by 0.2 V/V, under the project's own row pushing_vvarb_tracking (at most
       40 MHz/V at every corner).
     - push at every corner; at tt in the CI run of 2026-12-24 (extracted core) 23.7 MHz/V
       against 5.0 MHz/V with an ideal VVARB
   * - C7
     - Every wake run raises EN 8 ns after a reference edge.
     - hides a worst case (small)
     - The wake rows raise EN 0.2 ns after a rising edge of CLK_REF, so the gated clock's first
       edge comes almost a whole period later. The bench wakephase raises EN 1 ns before an edge,
       the quickest phase, under the project's own rows wake_time_early_enable and
       wake_freq_early_enable (tt). The logic bench raises EN at five phases.
     - wake at every corner and wakephase at tt, CI run of 2026-12-24 (extracted core):
       t_ready_ns 282.2 ns after an edge and 252.1 ns before one; seq (logic bench): READY on the
       ninth edge at every phase
   * - C8
     - The detector threshold is untrimmed and had not been run under mismatch.
     - risks wake rows
     - None needed. The threshold rises about 0.04 V from tt to ss_hot, so the project's own row
       det_threshold_mismatch holds the worst of 30 samples at tt under 0.36 V.
     - det, 30 mismatch samples: worst 0.309 V at tt; the same 30 samples at ss_hot give 0.347 V
       against a smallest amplitude of 0.557 V at ss_hot (amp)

Review of the drawn core
------------------------

The drawn core was read as a layout, with its extraction run with and without Magic's wire
resistance. D1 to D5 concern the layout and are mended in ``layout/kinvo_core.py`` and the
core's subcircuits. D6 to D12 concern the model, the planted faults, the sequencer and the
review benches, and are mended in the benches, the RTL and its wrapper. The figures of D1 to D5
are from ``signoff run`` of ``signoff/core_rc.toml`` and ``signoff/core.toml`` on the redrawn
core, and those of D6 to D12 from the CI run of 2026-12-24 (every configuration, extracted core)
unless a row says otherwise. How the core got there is in the design notes (Tank
loss in the drawn core).

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - With Magic's wire resistance the core's Q across the tank at 2.44 GHz was 3.4 at code 7 and
       4.0 at code 0 (tt), and the start-up margin of code 7 at VTUNE 0.2 V was 0.79 (0.63 at
       ss_hot), so the drawn core could not start. The fixed MIMs returned through the bank's
       VSSA ring and the switched plates reached their switches through 0.4 um lines.
     - the core does not oscillate
     - Floating centring MIMs in antiparallel halves; each bit's switch on the axis between its
       plates, each plate one met3 sheet with via2 over the switch band; unit top plates reached
       from met5 planes through via4; varactor gates tapped along their straps and contacted at
       both ends of 2.5 um fingers; pair as two rows of A A B B fingers; bank switches 1.5 times
       wider. No tank current returns through a supply ring.
     - tankloss (``signoff/core_rc.toml``, resistance extraction, every corner): Q at code 0
       64.1 to 75.8, at code 7 51.9 to 66.8, margin 1.92 to 2.45 (code 7 at 0.2 V) and 2.94 to
       3.54 (code 0 at 1.6 V), worst at ss_hot or ff_hot
   * - D2
     - Magic's antenna check found the or2_1 gate on the CODE2 met3 track at ratio 405 against
       400, and signoff runs no antenna rules.
     - yield
     - The code tracks hop to met4 at the bank's edge. Kit diode cells on the code inputs were
       tried first and stopped the operating point of the resistance extraction (design notes).
     - antenna bench (Magic's antennacheck on the drawn core, own row antenna_violations at most
       0 in ``signoff/kinvo.toml``): 0 violations
   * - D3
     - The code drivers and their met4 risers lay under the TANKN bus only: TANKN saw 4.29 fF to
       the bit 1 switch gate against 0.20 fF on TANKP, and the drivers shared the VSSA that
       carried the fixed MIMs' return.
     - asymmetry, digital coupling into the tank
     - Drivers on the axis under met4 shields tied to VSSA, a substrate tap fence between them
       and the MIMs, gate risers on met4 between the buses. The fixed MIMs no longer return
       through VSSA.
     - capacitance-only extraction: each tank node sees about 2 fF in all to the three switch
       gate lines, at most 1.32 fF to one of them (TANKN to on2)
   * - D4
     - TANKP's outer island reached its bus over a 23.5 um met4 strap across gatep while TANKN's
       island ran 10 um of met2; gatep carried 36.8 fF against 33.1 fF on gaten.
     - asymmetry, even-order and offset
     - Two rows of A A B B fingers, each row its own mirror image with A and B exchanged and the
       second row starting with B. Each drain band climbs on a met4 sheet under its own bus, and
       each gate line leaves its row end on its own side.
     - LVS; capacitance-only extraction: gatep 46.1 fF, gaten 46.6 fF, TANKP 346.9 fF, TANKN
       339.5 fF
   * - D5
     - The tail mirror's single-finger reference devices had no dummies.
     - mirror mismatch
     - A dummy gate at both ends of each reference device, shorted to the strip it shares, with
       one implant across the references and the output halves.
     - LVS (``signoff/core.toml``); wake mismatch rows in the CI run
   * - D6
     - The model's pushing and amplitude were compared with the very transistor runs they were
       fitted from, the slow corners fitted at 1.52 V, and the model was judged at VTUNE 0.9 V
       only.
     - a check that cannot fail
     - Fitting transients 0.05 V either side of nominal, moved 0.1 V inwards where one would
       leave 1.62 to 1.98 V. Pushing judged between nominal and 0.1 V away, amplitude at the
       seven codes the fit does not use. Codes 0, 4 and 7 at VTUNE 0.2 and 1.6 V and the KVCO of
       the fitted code at 0.9 V (0.8 and 1.0 V runs) are judged by the project's own rows
       model_freq_ends (at most 1%) and model_kvco (at most 10%). The first attempt missed
       model_kvco by far (281 against 163 MHz/V at tt), because the varactor gate swings about
       0.5 V, more than twice the width of its small-signal C(VTUNE). The model's C(VTUNE) is now
       the varactor branch's capacitance at the fundamental for the fitting runs' swing.
     - model at every corner: model_freq 0.032 to 0.105% (worst at tt), model_freq_ends 0.32 to 0.53% (worst at ff_hot, code 7 at VTUNE 1.6 V), model_kvco 1.3 to 8.7% (worst at ss_hot)
   * - D7
     - The planted fault that moved a model figure patched the bench's coil, not the IP.
     - the fault requirement unmet
     - Fault bank_bit2_unit (``tests/faults/bank_bit2_unit.patch``): one bit-2 unit MIM left out
       a side in the schematic and in the layout alike, so LVS still matches. The coil fault was
       removed.
     - Caught by the project's own row bank_msb_step (tankc, step from code 3 to 4 at least 0.8 of
       the mean step): -0.347 LSB under the fault against 1.006 without it. The model bench under the
       fault (``signoff sim``, tt, a copy of the project with the patch) gave c_bank_code4_pf
       0.457 against 0.682 pF and code 4 above code 3 in frequency (2443.1 against 2428.0 MHz);
       ``signoff run --only lvs`` of ``signoff/core.toml`` on that copy passed
   * - D8
     - The pair's drain to gate and the varactor's gate to body exceed the 1.8 V rating by
       design, because the amplitude is unregulated.
     - reliability
     - Not mended. An amplitude-regulated mode is planned for it.
     - amp stress figures from enable, in the datasheet's stress table
   * - D9
     - READY and TIMEOUT on the same edge were never tested, and two slips (the age test ahead of
       the hold test, ``if`` for ``else if``) passed the logic bench.
     - a slip escapes
     - Two boundary cases, READY on edge 66 and TIMEOUT on edge 66 (a tank starting 1863.75 ns
       and one period later after EN).
     - seq: each slip, applied once to a copy, gave 2 failures (READY at edge 0 and TIMEOUT at
       66 against READY expected at 66; READY and TIMEOUT both high)
   * - D10
     - The comparator clock was CLK_REF ANDed with DET_CLK_EN, so the first and last decisions
       could be runts.
     - glitch into the tank
     - A kit clock gate (sky130_fd_sc_hd__dlclkp_1) in the digital wrapper gates the comparator
       clock, so it carries whole pulses only, the first on edge 3. The DET synchroniser leaves
       reset on that edge, one stage later, so READY comes on edge 9. The wake bench prints the
       tank's largest cycle frequency excursion after READY (f_excursion_pct).
     - wake at every corner: READY on edge 9, t_ready_ns 282.2 ns at tt, excursion at most
       0.0011%; seq: number of comparator pulses and runts checked in every case
   * - D11
     - The clock gate and the port cells existed only in the SPICE netlist, so no timing check
       covered them and the routed netlist was never simulated.
     - timing unverified
     - ``rtl/kinvo_digital.sv`` instantiates the kit's buffers, both clock gates and the drivers
       around the sequencer. The flow places and routes it with the gates' enable checks, the
       wake benches co-simulate it, and the flow bench runs the logic bench on the routed netlist
       under the project's own row logic_routed. At tt EN must lead a CLK_REF rise by 0.39 ns for
       the gate to pass it (an ngspice deck of the kit's buf_1 and dlclkp_1 with the routed load):
       with EN 0.38 ns before an edge READY came at 282.78 ns against 282.19 ns for the rows'
       phase, so the rows keep their phase.
     - flow: 0 violations, setup slack 3.762 ns, hold slack 0.156 ns, gate enable setup
       3.890 ns, routed failures 0; seq 0 failures
   * - D12
     - The review benches rewake and wakephase were printed but judged nothing.
     - a check that cannot fail
     - Own rows at tt in ``signoff/kinvo.toml``: rewake_stale_det (DET still set at the cut),
       rewake_time (at most 500 ns), rewake_after_swing (at least 125 ns, the hold of four
       periods), wake_time_early_enable and wake_freq_early_enable.
     - rewake: DET 1.8 V at the cut, READY 274.3 ns after the second enable and 232.6 ns after the
       swing; wakephase: 252.1 ns, 0.0192%
   * - D13
     - The datasheet gave KVCO of codes 0 and 7 from the model, held against the transistors at
       the fitted code only.
     - wrong loop gain
     - Withdrawn; the fitted code's transistor KVCO stays.
     - none; documents only


Review of the transformer variant's plan
----------------------------------------

The plan of the transformer-decoupled varactor variant was reviewed by hand algebra and AC runs of
an ideal coupled tank before the variant was designed. The variant's runs are those of
``signoff/kinvo_tx.toml`` (short rows, in CI) and ``make signoff-tx`` (the full sign-off with the
locked rows, outside CI); the figures are given in the datasheet's section on the variant.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 24 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - V1
     - The tuning depends on the primary inductance only through L1 C1, while the varactor's
       swing grows with the square root of L1, so a step-up primary widens nothing and raises the
       varactor's gate to body from 2.38 V towards 2.6 V. Gate to source and drain was not listed.
     - breaks the variant's stress row
     - Primary of 1 nH (Q = 8, k = 0.7). The first cut at 3 times the base width, VVARB 1.65 V
       and 100 uA of IBIAS exceeded the base design's gate to source and drain and the pair's
       drain to gate. The drawn variant's varactor is 370 fingers of 2.5 um and L = 0.8 um a
       side, at VVARB 1.2 V and IBIAS 70 uA, which hold the three stress rows on the extraction
       and cost the start-up margin at ss_hot (design notes, Transformer variant, Pair stress and
       start-up margin of the drawn variant).
     - mode at every corner (own rows varactor_gate_body, varactor_gate_channel, pair_drain_gate,
       each at most the base design's worst)
   * - V2
     - The start-up margin of 2 was priced at 2.44 GHz, while code 7 runs at 2.1 to 2.2 GHz,
       where the coil loads the tank most.
     - a row that fails on the schematic
     - Margin taken at each case's own small-signal resonance, bar 1.8.
     - startup_margin_low and startup_margin_high of ``signoff/core_tx_rc.toml`` on the
       resistance extraction; gain_main of the mode bench on the schematic
   * - V3
     - A second full configuration with the locked rows would double CI beyond the two-hour
       limit of a 2-core host.
     - breaks CI
     - CI runs the variant's short rows in ``signoff/kinvo_tx.toml`` (tune and mode at every
       corner, the range ratio at tt); the full sign-off is ``make signoff-tx``, its run recorded
       in the README.
     - CI; ``make signoff-tx``
   * - V4
     - Twice the varactor span per code doubles the frequency's sensitivity to VVARB, so a VVARB
       source that follows VDDA by 0.2 V/V breaks the pushing row.
     - breaks pushing with a real VVARB
     - The variant's VVARB source follows VDDA by at most 0.1 V/V and stays under 3.5 nV/rtHz at
       1 MHz (the benches model it as 500 ohm). On the schematic at VVARB 1.35 V without extra
       centring capacitance the tracked pushing reached 42.1 MHz/V at ss_cold, and on the drawn
       varactor's capacitance-only extraction 51.6 MHz/V. VVARB 1.2 V moves VTUNE 0.9 V to the flatter part of the C-V curve:
       19.7 MHz/V at ss_cold (design notes, VVARB of the variant).
     - push of ``make signoff-tx`` with VVARB following VDDA by 0.1 V/V (own row
       pushing_vvarb_tracking)
   * - V5
     - Without the series MIM the whole primary current crosses the varactor's wiring: 1 ohm
       differential costs 0.36 mS with a 1 nH primary, against 0.03 mS per ohm in the base
       design.
     - loss budget
     - The varactor's path held to 0.5 ohm differential on the resistance extraction. The first
       drawn varactor of low wiring capacitance had 3.56 ohm; a tap beside every row and bars with
       two contact rows at both ends of every finger bring it to 0.468 ohm at tt (design notes,
       Varactor path resistance).
     - varactor_path_ohm of ``signoff/core_tx_rc.toml``
