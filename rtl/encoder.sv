// Thermometer-to-binary encoder with bubble suppression and a registered Gray stage.
module encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [30:0] t,
  output logic [4:0]  code
);

  logic [30:0] t_q;
  logic [32:0] t_ends;
  logic [30:0] below, above;  // neighbours of each tap
  logic [30:0] tm;
  logic [4:0]  gray_d, gray_q;
  logic [4:0]  binary;
  logic [1:0]  reset_sync;
  logic        reset_n;  // rst_n released on clk

  // RESET SYNCHRONISER
  // rst_n clears every register at once, and its rising edge reaches the
  // registers only through these two flops, so it needs no timing from the
  // chip. The input register first samples t on the third rising edge of clk
  // after rst_n rises.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // INPUT REGISTER
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) t_q <= '0;
    else          t_q <= t;

  // BUBBLE SUPPRESSION
  // Below the first tap counts as one and above the last as zero, so the
  // end comparators are voted on like the others.
  assign t_ends = {1'b0, t_q, 1'b1};

  assign below = t_ends[30:0];
  assign above = t_ends[32:2];
  assign tm    = (below & t_q) | (t_q & above) | (below & above);

  // GRAY CODE FROM THERMOMETER
  // tm[k] means at least k+1 ones, so each Gray bit is an OR of windows.
  assign gray_d[4] = tm[15];
  assign gray_d[3] = tm[7] & ~tm[23];
  assign gray_d[2] = (tm[3] & ~tm[11]) | (tm[19] & ~tm[27]);
  assign gray_d[1] = (tm[1] & ~tm[5]) | (tm[9] & ~tm[13]) | (tm[17] & ~tm[21]) | (tm[25] & ~tm[29]);
  assign gray_d[0] = (tm[0] & ~tm[2]) | (tm[4] & ~tm[6]) | (tm[8] & ~tm[10]) | (tm[12] & ~tm[14])
                   | (tm[16] & ~tm[18]) | (tm[20] & ~tm[22]) | (tm[24] & ~tm[26]) | (tm[28] & ~tm[30]);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) gray_q <= '0;
    else          gray_q <= gray_d;

  // GRAY TO BINARY
  assign binary = {gray_q[4], ^gray_q[4:3], ^gray_q[4:2], ^gray_q[4:1], ^gray_q[4:0]};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) code <= '0;
    else          code <= binary;

endmodule
