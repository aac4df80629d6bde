`timescale 1ns / 1ps

module kinvo_analog_model (
  input  logic bias_en,
  input  logic det_clk,
  input  logic det_clk_en,
  output logic det
);

  // comparator and latch, clock edge to DET
  localparam real DECIDE_NS = 2.0;

  // tank
  real start_ns = 20.0;
  bit silent = 1'b0;

  // commands from the bench
  int unsigned dropouts = 0;
  int unsigned pulses = 0;
  int unsigned gap_period = 0;
  bit keep = 1'b0;

  realtime bias_time = 0.0;
  int unsigned decisions = 0;

  always @(posedge bias_en) bias_time = $realtime;

  function automatic bit swinging();
    return bias_en === 1'b1 && !silent && $realtime - bias_time >= start_ns;
  endfunction

  always @(posedge det_clk) begin : decide
    bit decision;

    decisions++;
    decision = swinging();
    if (gap_period != 0 && decisions % gap_period == 0) decision = 1'b0;
    if (dropouts != 0) begin
      decision = 1'b0;
      dropouts--;
    end else if (pulses != 0) begin
      decision = 1'b1;
      pulses--;
    end

    #(DECIDE_NS);
    if (det_clk_en === 1'b1 || keep) det = decision;
  end

  // reset-dominant latch, held clear while its clock is disabled
  always @(negedge det_clk_en) begin
    decisions = 0;
    if (!keep) det = 1'b0;
  end

  task automatic defaults();
    start_ns = 20.0;
    silent = 1'b0;
    dropouts = 0;
    pulses = 0;
    gap_period = 0;
    keep = 1'b0;
  endtask

  // a latch that missed its clear, still set from the last enable
  task automatic leave_high();
    keep = 1'b1;
    det = 1'b1;
  endtask

endmodule
