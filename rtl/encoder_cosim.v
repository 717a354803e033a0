// Wrapper of the encoder for d_cosim through vlnggen.
`timescale 1ps / 1ps
module encoder_cosim (
  input  [1:0]  ctl,   // {rst_n, clk_dig}
  input  [30:0] din,   // t
  output [4:0]  dout   // code
);

  // The vlnggen shim shifts a plain int to set input bits, which breaks
  // bits 31 and 32 of one 33-bit vector, so the inputs are split in two.
  // The generated model lists 8-bit ports ahead of 32-bit ones, so ctl always
  // comes first in the instance vector.
  encoder core (
    .clk   (ctl[0]),
    .rst_n (ctl[1]),
    .t     (din),
    .code  (dout)
  );

endmodule
