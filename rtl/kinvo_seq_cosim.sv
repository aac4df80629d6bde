`timescale 1ns / 1ps

// d_cosim reorders ports, so the digital wrapper is seen through one input
// and one output vector. d_cosim reports an output only when it changes, so
// every output starts low at the operating point. BIAS_ENB, high in
// power-down, is therefore left out, and the macro makes it from BIAS_EN
// with the wrapper's own inverter cell after the bridge.
module kinvo_seq_cosim (
  input  logic [2:0] seq_in,
  output logic [4:0] seq_out
);

  kinvo_digital digital (
    .clk_ref(seq_in[0]),
    .en(seq_in[1]),
    .det(seq_in[2]),
    .bias_en(seq_out[0]),
    .bias_enb(),
    .det_clk(seq_out[1]),
    .det_clk_en(seq_out[2]),
    .ready(seq_out[3]),
    .timeout(seq_out[4])
  );

endmodule
