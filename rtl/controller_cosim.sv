// Controller for d_cosim

module controller_cosim (
  input  logic [4:0]  ins,
  output logic [27:0] outs
);

  // The d_cosim node lists run from the top bit down, so they start with db and upset.
  // Keep both vectors under 32 bits, because the ngspice shim shifts an int to reach each bit.
  sar_controller controller (
    .clk    (ins[0]),
    .pd     (ins[1]),
    .start  (ins[2]),
    .da     (ins[3]),
    .db     (ins[4]),
    .track  (outs[0]),
    .cmp_en (outs[1]),
    .dac    (outs[9:2]),
    .dac_n  (outs[17:10]),
    .code   (outs[25:18]),
    .valid  (outs[26]),
    .upset  (outs[27])
  );

endmodule
