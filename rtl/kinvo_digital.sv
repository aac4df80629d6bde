`timescale 1ns / 1ps

module kinvo_digital (
  input  logic clk_ref,
  input  logic en,
  input  logic det,
  output logic bias_en,
  output logic bias_enb,
  output logic det_clk,
  output logic det_clk_en,
  output logic ready,
  output logic timeout
);

  logic en_buffered;
  logic det_buffered;
  logic clk_gated;
  logic comparator_clock;
  logic seq_bias_en;
  logic seq_det_clk_en;
  logic seq_ready;
  logic seq_timeout;

  // input buffers
  sky130_fd_sc_hd__buf_1 en_buffer (.A(en), .X(en_buffered));
  sky130_fd_sc_hd__buf_1 det_buffer (.A(det), .X(det_buffered));

  // The reference clock is gated by EN, so nothing behind the gate toggles in
  // power-down. The gate's latch is transparent while CLK_REF is low, so an EN
  // edge never cuts a clock pulse short. The flow builds the clock tree
  // behind each gate.
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk_ref), .GATE(en_buffered), .GCLK(clk_gated));

  kinvo_seq sequencer (
    .clk_ref(clk_gated),
    .en(en_buffered),
    .det(det_buffered),
    .bias_en(seq_bias_en),
    .det_clk_en(seq_det_clk_en),
    .ready(seq_ready),
    .timeout(seq_timeout)
  );

  // DET_CLK_EN changes on the rising edge, so it is latched while the clock is
  // low: the comparator gets only whole pulses, the first on the edge after
  // release and the last on the edge of READY or TIMEOUT
  sky130_fd_sc_hd__dlclkp_1 comparator_gate (.CLK(clk_gated), .GATE(seq_det_clk_en), .GCLK(comparator_clock));
  sky130_fd_sc_hd__buf_2 comparator_buffer (.A(comparator_clock), .X(det_clk));

  // output drivers
  sky130_fd_sc_hd__buf_4 bias_driver (.A(seq_bias_en), .X(bias_en));
  sky130_fd_sc_hd__inv_4 bias_inverter (.A(seq_bias_en), .Y(bias_enb));
  sky130_fd_sc_hd__buf_2 clock_enable_driver (.A(seq_det_clk_en), .X(det_clk_en));
  sky130_fd_sc_hd__buf_2 ready_driver (.A(seq_ready), .X(ready));
  sky130_fd_sc_hd__buf_2 timeout_driver (.A(seq_timeout), .X(timeout));

endmodule
