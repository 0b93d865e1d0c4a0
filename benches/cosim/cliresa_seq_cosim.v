// ============================================================================
// cliresa_seq_cosim.v : vector wrapper of the sequencer for d_cosim
// ============================================================================

// vlnggen reorders named ports, so the sequencer is reached through one input
// and one output vector, listed most significant bit first in the deck
module cliresa_seq_cosim (
  input  [10:0] in_bits,
  output [5:0]  out_bits
);

  cliresa_seq sequencer (
    .clk     (in_bits[10]),
    .pd      (in_bits[9]),
    .pd_ack  (in_bits[8]),
    .nreso   (in_bits[7:4]),
    .zc      (in_bits[3]),
    .lifted  (in_bits[2]),
    .done    (in_bits[1]),
    .below   (in_bits[0]),
    .ready   (out_bits[5]),
    .chg     (out_bits[4]),
    .open    (out_bits[3]),
    .stop    (out_bits[2]),
    .boost   (out_bits[1]),
    .clk_det (out_bits[0])
  );

endmodule
