`timescale 1ns / 1ps

// d_cosim reorders ports, so the sequencer is seen through one input and
// one output vector
module kinvo_seq_cosim (
  input  logic [2:0] seq_in,
  output logic [3:0] seq_out
);

  kinvo_seq sequencer (
    .clk_ref(seq_in[0]),
    .en(seq_in[1]),
    .det(seq_in[2]),
    .bias_en(seq_out[0]),
    .det_clk_en(seq_out[1]),
    .ready(seq_out[2]),
    .timeout(seq_out[3])
  );

endmodule
