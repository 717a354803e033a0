// Self-checking testbench of the encoder against codes built from the stimulus.
`timescale 1ns / 1ps
module encoder_tb;

  localparam int RANDOM_VECTORS = 20000;
  localparam int LATENCY        = 3;
  localparam int RELEASE_EDGES  = 2;  // rising edges of clk that the reset synchroniser takes

  logic        clk;
  logic        rst_n = 1'b0;
  logic [30:0] t = '0;
  logic [4:0]  code;

  int unsigned seed = 32'h2545f491;
  int          expected [LATENCY];  // codes in flight, oldest last
  int          vectors = 0;
  int          failures = 0;
  int          held = 0;  // vectors still to be sampled while the registers are held in reset

  encoder dut (.clk(clk), .rst_n(rst_n), .t(t), .code(code));

  initial begin
    clk = 1'b0;
    forever #1.667 clk = ~clk;
  end

  // REFERENCE
  // Expected code for a clean code with the bit at flip inverted. A flip two
  // or more taps from the edge is a bubble and must vanish. A flip at the
  // edge or next to it moves the edge by one tap.
  function automatic int reference(int ones, int flip);
    if (flip == ones || flip == ones + 1) return ones + 1;
    if (flip == ones - 1 || flip == ones - 2) return ones - 1;
    return ones;
  endfunction

  function automatic logic [30:0] thermometer(int ones, int flip);
    logic [30:0] value = '0;
    for (int k = 0; k < ones; k++) value[k] = 1'b1;
    if (flip >= 0 && flip < 31) value[flip] = ~value[flip];
    return value;
  endfunction

  function automatic int unsigned next_random();
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed;
  endfunction

  // DRIVE AND CHECK
  // Inputs change on the falling edge. After the rising edge that samples
  // vector n, code holds the answer to vector n - 2, so three rising edges
  // pass from a vector to its code.
  task automatic apply(int ones, int flip);
    int wanted;
    @(negedge clk);
    if (expected[LATENCY-1] >= 0) begin
      vectors++;
      if (code !== 5'(expected[LATENCY-1])) begin
        failures++;
        if (failures <= 10)
          $display("mismatch: t=%b code=%0d expected=%0d", t, code, expected[LATENCY-1]);
      end
    end
    wanted = (flip < 0) ? ones : reference(ones, flip);
    if (held > 0) begin
      wanted = 0;
      held--;
    end
    t = thermometer(ones, flip);
    for (int k = LATENCY - 1; k > 0; k--) expected[k] = expected[k-1];
    expected[0] = wanted;
  endtask

  // The vector on t at release and the next RELEASE_EDGES - 1 are sampled
  // while the synchroniser still holds the registers, so their codes are zero.
  task automatic end_reset();
    @(negedge clk) rst_n = 1'b1;
    for (int k = 0; k < LATENCY; k++) expected[k] = 0;
    held = RELEASE_EDGES - 1;
  endtask

  task automatic flush();
    for (int k = 0; k < LATENCY; k++) apply(0, -1);
  endtask

  initial begin
    repeat (2) @(posedge clk);
    end_reset();

    // CLEAN CODES UP AND DOWN
    for (int ones = 0; ones <= 31; ones++) apply(ones, -1);
    for (int ones = 31; ones >= 0; ones--) apply(ones, -1);

    // EVERY SINGLE FLIPPED BIT
    for (int ones = 0; ones <= 31; ones++)
      for (int flip = 0; flip < 31; flip++) apply(ones, flip);

    // RANDOM CODES AND BUBBLES
    for (int n = 0; n < RANDOM_VECTORS; n++) begin
      automatic int ones = int'(next_random() % 32);
      automatic int flip = (next_random() % 4 == 0) ? -1 : int'(next_random() % 31);
      apply(ones, flip);
    end

    // RESET BETWEEN CLOCK EDGES
    // Reset is asserted while code holds 31 and must clear it without a clock
    // edge. Codes are zero until the synchroniser lets the registers go.
    repeat (LATENCY + 1) apply(31, -1);
    #0.5 rst_n = 1'b0;
    #0.3;
    vectors++;
    if (code !== 5'd0) begin
      failures++;
      $display("mismatch: code=%0d while reset is asserted", code);
    end
    end_reset();
    for (int ones = 31; ones >= 0; ones--) apply(ones, -1);
    flush();

    $display("vectors = %0d", vectors);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
