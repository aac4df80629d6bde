`timescale 1ns / 1ps

module kinvo_seq_tb;

  localparam real PERIOD_NS = 31.25;

  // Edges are counted from the first CLK_REF rise after EN. Release takes
  // two, and the comparator's clock gate passes its first whole pulse on the
  // next. A high decision gives READY six edges later, two in the DET
  // synchroniser and four of hold.
  localparam int FIRST_DECISION_EDGE = 3;
  localparam int DECISION_TO_READY = 6;
  localparam int READY_EDGE = FIRST_DECISION_EDGE + DECISION_TO_READY;
  localparam int TIMEOUT_EDGE = 66;

  logic clk_ref;
  logic en;
  logic det;
  logic bias_en;
  logic bias_enb;
  logic det_clk;
  logic det_clk_en;
  logic ready;
  logic timeout;

  kinvo_digital dut (.*);

  kinvo_analog_model analog (
    .bias_en(bias_en),
    .det_clk(det_clk),
    .det_clk_en(det_clk_en),
    .det(det)
  );

  // reference clock
  bit clock_on = 1'b0;

  always begin
    wait (clock_on);
    clk_ref = 1'b1;
    #(PERIOD_NS / 2);
    clk_ref = 1'b0;
    #(PERIOD_NS / 2);
  end

  // Icarus 13 gives $isunknown of a concatenation as 1 whatever its bits
  function automatic int unknown_bits(input logic [5:0] value);
    int count = 0;
    foreach (value[index]) if (value[index] !== 1'b0 && value[index] !== 1'b1) count++;
    return count;
  endfunction

  // checks
  string case_name = "";
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  // monitor, sampled at the falling edge
  int edges = 0;
  bit watching = 1'b0;
  int ready_edge;
  int timeout_edge;
  int ready_dropped;
  int timeout_dropped;
  int both_high;
  int clock_wrong;
  int unknown;
  int det_samples;
  int comparator_pulses;
  int runts;
  realtime enable_time;
  realtime ready_time;
  realtime comparator_rise;

  always @(posedge clk_ref or negedge en)
    if (en !== 1'b1) edges <= 0;
    else edges <= edges + 1;

  always @(posedge en) enable_time = $realtime;
  always @(posedge ready) ready_time = $realtime;

  always @(negedge clk_ref) begin
    if (watching && en === 1'b1) begin
      if (ready === 1'b1 && ready_edge == 0) ready_edge = edges;
      if (timeout === 1'b1 && timeout_edge == 0) timeout_edge = edges;
      if (ready_edge != 0 && ready !== 1'b1) ready_dropped++;
      if (timeout_edge != 0 && timeout !== 1'b1) timeout_dropped++;
      if (ready === 1'b1 && timeout === 1'b1) both_high++;
      if (det_clk_en !== (edges >= 2 && ready !== 1'b1 && timeout !== 1'b1)) clock_wrong++;
      if (unknown_bits({bias_en, bias_enb, det_clk, det_clk_en, ready, timeout}) != 0) unknown++;
      if (det === 1'b1) det_samples++;
    end
  end

  // comparator clock, whole pulses only
  always @(posedge det_clk) comparator_rise = $realtime;

  always @(negedge det_clk) begin
    if (watching && en === 1'b1) begin
      comparator_pulses++;
      if ($realtime - comparator_rise < PERIOD_NS / 2 - 0.5) runts++;
    end
  end

  // BIAS_EN and BIAS_ENB must follow EN with no clock at all
  always @(en) begin
    #0.01;
    if (watching) check(bias_en === en && bias_enb === !en, "BIAS_EN or BIAS_ENB does not follow EN at once");
  end

  task automatic begin_case(input string name);
    case_name = name;
    analog.defaults();
    ready_edge = 0;
    timeout_edge = 0;
    ready_dropped = 0;
    timeout_dropped = 0;
    both_high = 0;
    clock_wrong = 0;
    unknown = 0;
    det_samples = 0;
    comparator_pulses = 0;
    runts = 0;
    watching = 1'b1;
  endtask

  task automatic clear_record();
    ready_edge = 0;
    timeout_edge = 0;
    comparator_pulses = 0;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk_ref);
    @(negedge clk_ref);
  endtask

  task automatic enable(input real phase_ns);
    @(posedge clk_ref);
    #(phase_ns);
    en = 1'b1;
  endtask

  task automatic disable_for(input int count);
    en = 1'b0;
    #0.5;
    check(bias_en === 1'b0 && det_clk_en === 1'b0 && ready === 1'b0 && timeout === 1'b0,
          $sformatf("outputs %b%b%b%b (BIAS_EN DET_CLK_EN READY TIMEOUT) after EN fell, expected 0000",
                    bias_en, det_clk_en, ready, timeout));
    if (count > 0) cycles(count);
  endtask

  task automatic stop_clock();
    clock_on = 1'b0;
    wait (clk_ref === 1'b0);
    #(PERIOD_NS);
  endtask

  task automatic expect_edges(input int ready_at, input int timeout_at);
    $display("case %s: READY at edge %0d, TIMEOUT at edge %0d", case_name, ready_edge, timeout_edge);
    check(ready_edge == ready_at, $sformatf("READY at edge %0d, expected %0d", ready_edge, ready_at));
    check(timeout_edge == timeout_at, $sformatf("TIMEOUT at edge %0d, expected %0d", timeout_edge, timeout_at));
    check(ready_dropped == 0, "READY fell while EN was high");
    check(timeout_dropped == 0, "TIMEOUT fell while EN was high");
    check(both_high == 0, "READY and TIMEOUT both high");
    check(clock_wrong == 0, "DET_CLK_EN not high exactly from release to READY or TIMEOUT");
    check(comparator_pulses == ready_at + timeout_at - FIRST_DECISION_EDGE + 1,
          $sformatf("%0d comparator clock pulses, expected one on every edge from %0d to READY or TIMEOUT",
                    comparator_pulses, FIRST_DECISION_EDGE));
    check(runts == 0, $sformatf("%0d comparator clock pulses cut short", runts));
    check(unknown == 0, "unknown output");
  endtask

  // EN held high while VDDD ramps. The flops power up in an unknown state
  // and no falling EN resets them, so READY and TIMEOUT stay unknown once
  // the clock runs (silicon: whatever the flops came up with). The
  // datasheet requires EN low during power-up for this reason.
  task automatic en_during_ramp();
    begin_case("en_during_ramp");
    watching = 1'b0;
    #5 en = 1'b1;
    #100 clock_on = 1'b1;
    cycles(20);
    check(bias_en === 1'b1, "BIAS_EN not high with EN high");
    check(unknown_bits({ready, timeout}) == 2,
          $sformatf("READY %b and TIMEOUT %b known with no reset since power-up, expected unknown", ready, timeout));
    watching = 1'b1;
    disable_for(4);

`ifndef GATE_LEVEL
    // A power-up whose flops came up released with READY set gives READY
    // with no DET at all, held until EN falls. A routed netlist skips this
    // step, because its flops are primitives whose outputs return to their
    // own state once a force is released.
    stop_clock();
    analog.silent = 1'b1;
    en = 1'b1;
    #1;
    force dut.sequencer.run_sync = '1;
    force dut.sequencer.ready = 1'b1;
    #1;
    release dut.sequencer.run_sync;
    release dut.sequencer.ready;
    clock_on = 1'b1;
    cycles(40);
    check(ready === 1'b1 && det === 1'b0, $sformatf("READY %b with DET %b, expected a false READY", ready, det));
    check(timeout === 1'b0 && det_clk_en === 1'b0, "TIMEOUT or DET_CLK_EN high after a false READY");
    disable_for(4);
`endif

    // EN low then high wakes normally
    analog.silent = 1'b0;
    clear_record();
    enable(8.0);
    cycles(20);
    expect_edges(READY_EDGE, 0);
    disable_for(4);
  endtask

  // READY after the four-cycle hold at any phase of EN against CLK_REF,
  // within nine reference periods of EN
  task automatic normal_wake();
    real phases[5] = '{0.1, 8.0, 15.6, 23.0, 31.15};
    real wake_ns;

    foreach (phases[index]) begin
      begin_case($sformatf("normal_wake_phase_%0.2fns", phases[index]));
      enable(phases[index]);
      cycles(20);
      expect_edges(READY_EDGE, 0);
      wake_ns = ready_time - enable_time;
      check(wake_ns > (READY_EDGE - 1) * PERIOD_NS && wake_ns <= READY_EDGE * PERIOD_NS,
            $sformatf("EN to READY %0.2f ns", wake_ns));
      disable_for(4);
    end

    // a slow tank, swinging 100 ns after EN: EN at 8 ns past an edge puts
    // the first high decision on edge 4, so READY follows on edge 10
    begin_case("normal_wake_slow_tank");
    analog.start_ns = 100.0;
    enable(8.0);
    cycles(20);
    expect_edges(4 + DECISION_TO_READY, 0);
    disable_for(4);
  endtask

  // DET left set from an earlier enable that was cut mid-hold. The DET
  // synchroniser leaves reset on the comparator's first clock, which decides
  // afresh, so the stale DET never counts: a silent tank ends in TIMEOUT,
  // and a tank that restarts gives READY on the same edge as a normal wake
  // with the same start
  task automatic stale_det(input string name, input bit silent, input real start_ns,
                           input int ready_at, input int timeout_at);
    begin_case(name);
    enable(8.0);
    cycles(6);
    analog.leave_high();
    analog.silent = silent;
    analog.start_ns = start_ns;
    disable_for(3);
    check(det === 1'b1, "DET not left high, the case does not test a stale DET");
    clear_record();
    enable(8.0);
    cycles(70);
    expect_edges(ready_at, timeout_at);
    disable_for(4);
  endtask

  task automatic det_high_at_enable();
    stale_det("det_high_at_enable_silent", 1'b1, 20.0, 0, TIMEOUT_EDGE);
    stale_det("det_high_at_enable_restart", 1'b0, 20.0, READY_EDGE, 0);
    stale_det("det_high_at_enable_late_restart", 1'b0, 100.0, 4 + DECISION_TO_READY, 0);
  endtask

  // EN with CLK_REF stopped: the bias runs at once, and neither READY nor
  // TIMEOUT can rise because both are counted on CLK_REF. Once the clock
  // starts the wake runs as normal from its first edge.
  task automatic en_without_clock();
    begin_case("en_without_clock");
    stop_clock();
    en = 1'b1;
    #10000;
    check(bias_en === 1'b1, "BIAS_EN not high");
    check(det_clk_en === 1'b0 && ready === 1'b0 && timeout === 1'b0,
          $sformatf("DET_CLK_EN %b READY %b TIMEOUT %b with no CLK_REF, expected 000", det_clk_en, ready, timeout));
    clock_on = 1'b1;
    cycles(20);
    expect_edges(READY_EDGE, 0);
    disable_for(4);
  endtask

  // DET falls for one decision after three high ones, on edges 3 to 5: the
  // hold restarts, and READY follows the next high decision, on edge 7
  task automatic det_intermittent();
    begin_case("det_intermittent");
    enable(8.0);
    cycles(5);
    analog.dropouts = 1;
    cycles(20);
    expect_edges(7 + DECISION_TO_READY, 0);
    disable_for(4);

    // every fourth decision low: never four in a row, so TIMEOUT
    begin_case("det_chatter");
    analog.gap_period = 4;
    enable(8.0);
    cycles(70);
    expect_edges(0, TIMEOUT_EDGE);
    disable_for(4);
  endtask

  // one high decision from a silent tank, no READY, TIMEOUT on time
  task automatic det_single_pulse();
    begin_case("det_single_pulse");
    analog.silent = 1'b1;
    enable(8.0);
    cycles(4);
    analog.pulses = 1;
    cycles(66);
    expect_edges(0, TIMEOUT_EDGE);
    check(det_samples == 1, $sformatf("DET high for %0d cycles, expected one pulse", det_samples));
    disable_for(4);
  endtask

  // TIMEOUT 64 edges after reset release, on edge 66 from EN
  task automatic det_never();
    begin_case("det_never");
    analog.silent = 1'b1;
    enable(8.0);
    cycles(100);
    expect_edges(0, TIMEOUT_EDGE);
    disable_for(4);
  endtask

  // EN falls for 10 ns two counts into the hold: everything clears at once
  // and the second enable runs the whole hold again
  task automatic en_dropped_mid_hold();
    begin_case("en_dropped_mid_hold");
    enable(8.0);
    cycles(7);
    check(ready === 1'b0, "READY high before the hold ended");
    disable_for(0);
    #9.5;
    clear_record();
    en = 1'b1;
    cycles(20);
    expect_edges(READY_EDGE, 0);
    disable_for(4);
  endtask

  // READY and TIMEOUT stay high until EN falls, whatever DET does, and
  // fall with EN even with CLK_REF stopped
  task automatic outputs_held();
    begin_case("ready_held");
    enable(8.0);
    cycles(20);
    analog.dropouts = 1000;
    cycles(200);
    expect_edges(READY_EDGE, 0);
    stop_clock();
    check(ready === 1'b1, "READY fell with the clock stopped");
    disable_for(0);
    clock_on = 1'b1;
    cycles(4);

    begin_case("timeout_held");
    analog.silent = 1'b1;
    enable(8.0);
    cycles(70);
    analog.leave_high();
    cycles(200);
    expect_edges(0, TIMEOUT_EDGE);
    stop_clock();
    check(timeout === 1'b1, "TIMEOUT fell with the clock stopped");
    disable_for(0);
    clock_on = 1'b1;
    cycles(4);
  endtask

  // The hold and the age count end on the same edge. A tank that first
  // swings at the decision on edge 60 completes the hold on edge 66, the
  // edge of TIMEOUT, and READY wins; one period later TIMEOUT comes first.
  task automatic ready_meets_timeout();
    begin_case("ready_on_the_timeout_edge");
    analog.start_ns = 1863.75;
    enable(8.0);
    cycles(80);
    expect_edges(TIMEOUT_EDGE, 0);
    disable_for(4);

    begin_case("timeout_one_period_short");
    analog.start_ns = 1863.75 + PERIOD_NS;
    enable(8.0);
    cycles(80);
    expect_edges(0, TIMEOUT_EDGE);
    disable_for(4);
  endtask

  initial begin
    en_during_ramp();
    normal_wake();
    det_high_at_enable();
    en_without_clock();
    det_intermittent();
    det_single_pulse();
    det_never();
    ready_meets_timeout();
    en_dropped_mid_hold();
    outputs_held();
    $display("logic bench: %0d failures in %0d checks", failures, checks);
    $finish;
  end

  // watchdog, far beyond the longest case
  initial begin
    #1ms;
    $fatal(1, "logic bench: stopped by the watchdog in case %s", case_name);
  end

endmodule
