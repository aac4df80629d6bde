`timescale 1ns / 1ps

module kinvo_seq #(
  parameter int unsigned HOLD_CYCLES = 4,
  parameter int unsigned TIMEOUT_CYCLES = 64
) (
  input  logic clk_ref,
  input  logic en,
  input  logic det,
  output logic bias_en,
  output logic det_clk_en,
  output logic ready,
  output logic timeout
);

  localparam int unsigned HOLD_WIDTH = $clog2(HOLD_CYCLES + 1);
  localparam int unsigned AGE_WIDTH = $clog2(TIMEOUT_CYCLES + 1);

  // the bias starts from EN itself: a synchroniser here would spend up to
  // two reference cycles of the wake-up budget
  assign bias_en = en;

  // reset release synchroniser
  logic [2:0] run_sync;
  logic run;
  logic sampling;

  always_ff @(posedge clk_ref or negedge en) begin
    if (!en) run_sync <= 3'b000;
    else run_sync <= {run_sync[1:0], 1'b1};
  end

  assign run = run_sync[1];

  // The comparator's first whole clock comes one edge after release, so the
  // detector resynchroniser leaves reset on that edge. A DET left over from
  // an earlier enable is never sampled and never starts the hold.
  assign sampling = run_sync[2];

  logic [1:0] det_sync;

  always_ff @(posedge clk_ref or negedge sampling) begin
    if (!sampling) det_sync <= 2'b00;
    else det_sync <= {det_sync[0], det};
  end

  // hold and timeout counters
  logic [HOLD_WIDTH-1:0] hold_count;
  logic [AGE_WIDTH-1:0] age;
  logic done;

  assign done = ready | timeout;

  always_ff @(posedge clk_ref or negedge run) begin
    if (!run) begin
      hold_count <= '0;
      age <= '0;
      ready <= 1'b0;
      timeout <= 1'b0;
    end else if (!done) begin
      age <= age + 1'b1;
      if (!det_sync[1]) hold_count <= '0;
      else hold_count <= hold_count + 1'b1;

      // the age counter runs from reset release whatever DET does, so a
      // detector that toggles or dies still ends in TIMEOUT
      if (det_sync[1] && hold_count == HOLD_WIDTH'(HOLD_CYCLES - 1)) ready <= 1'b1;
      else if (age == AGE_WIDTH'(TIMEOUT_CYCLES - 1)) timeout <= 1'b1;
    end
  end

  // comparator clock runs only while waiting, so no comparator kick reaches
  // the tank once the clock is qualified
  assign det_clk_en = run & ~done;

endmodule
