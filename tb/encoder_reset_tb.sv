// Reset test of the encoder that counts unknown bits, uncleared bits and wrong codes after release.
`timescale 1ns / 1ps
module encoder_reset_tb;

  localparam real HALF    = 1.667;  // ns, half the clk_dig period
  localparam int  LATENCY = 2;      // rising edges from sampling t to its code
  localparam int  EDGES   = 10;     // rising edges checked after each release

  logic        clk;
  logic        rst_n;
  logic [30:0] t;
  logic [4:0]  code;

  int checks = 0;
  int unknown = 0;
  int uncleared = 0;
  int release_errors = 0;
  int codes [EDGES];  // code after each rising edge from the release, -1 if unknown

  encoder dut (.clk(clk), .rst_n(rst_n), .t(t), .code(code));

  // CHECKS
  task automatic check_code();
    checks++;
    for (int k = 0; k < 5; k++)
      if ($isunknown(code[k])) unknown++;
  endtask

  task automatic check_cleared();
    logic [42:0] state;
    state = {dut.reset_sync, dut.t_q, dut.gray_q, dut.code};
    for (int k = 0; k < $bits(state); k++)
      if (state[k] !== 1'b0) uncleared++;
  endtask

  // STIMULUS
  function automatic logic [30:0] thermometer(int ones);
    logic [30:0] value = '0;
    for (int k = 0; k < ones; k++) value[k] = 1'b1;
    return value;
  endfunction

  // A different code at every edge, so that a register released one edge
  // early or late reads a wrong one.
  function automatic int pattern(int edge_index);
    return (7 * edge_index + 5) % 32;
  endfunction

  task automatic clock_cycles(int count);
    repeat (count) begin
      #HALF clk = 1'b1;
      #0.5 check_code();
      #(HALF - 0.5) clk = 1'b0;
    end
  endtask

  // RELEASE AROUND AN EDGE
  // Edge 0 is the rising edge nearest the release, at offset ns after it.
  // rst_n high at edge 0 makes it the synchroniser's first edge, so edge 2
  // is the first to sample t. A release after edge 0 moves that to edge 3.
  // t stays unknown before edge 2, as from comparators that have not decided.
  function automatic int wrong_codes(int first);
    int wrong = 0;
    for (int k = 0; k < EDGES; k++)
      if (codes[k] != ((k >= first + LATENCY) ? pattern(k - LATENCY) : 0)) wrong++;
    return wrong;
  endfunction

  task automatic release_at(real offset);
    int wrong;
    t = thermometer(31);
    #(HALF / 2) rst_n = 1'b0;
    #0.2 check_code();
    check_cleared();
    #(HALF / 2 - 0.2) clk = 1'b1;
    #HALF clk = 1'b0;

    for (int k = 0; k < EDGES; k++) begin
      t = (k >= 2) ? thermometer(pattern(k)) : 'x;
      if (k == 0 && offset < 0) begin
        #(HALF + offset) rst_n = 1'b1;
        #(-offset) clk = 1'b1;
      end else begin
        #HALF clk = 1'b1;
      end
      if (k == 0 && offset == 0) rst_n = 1'b1;
      if (k == 0 && offset > 0) #offset rst_n = 1'b1;
      #(0.5 - ((k == 0 && offset > 0) ? offset : 0)) check_code();
      codes[k] = $isunknown(code) ? -1 : int'(code);
      #(HALF - 0.5) clk = 1'b0;
    end

    // A release at the edge may count it or not, and either is correct.
    wrong = wrong_codes(offset > 0 ? 3 : 2);
    if (offset == 0 && wrong_codes(3) < wrong) wrong = wrong_codes(3);
    if (wrong > 0) begin
      $display("release %0.2f ns from an edge: %0d wrong codes", offset, wrong);
      for (int k = 0; k < EDGES; k++) $display("  edge %0d code %0d", k, codes[k]);
    end
    release_errors += wrong;
  endtask

  initial begin
    clk = 1'b0;
    rst_n = 1'b1;
    t = 'x;

    // RESET WITH THE CLOCK STOPPED
    // Registers start unknown and t is unknown. Reset alone must clear
    // every register, and the release alone must not disturb them.
    #1 rst_n = 1'b0;
    #1 check_code();
    check_cleared();
    #1 rst_n = 1'b1;
    #1 check_code();
    check_cleared();

    // RELEASE BEFORE, AT AND AFTER AN EDGE
    release_at(-0.3);
    release_at(-0.01);
    release_at(0.0);
    release_at(0.01);
    release_at(0.3);

    // RESET WITH THE CLOCK RUNNING
    // Asserted between edges with t unknown, and again just before an edge.
    t = 'x;
    #0.3 rst_n = 1'b0;
    #0.2 check_code();
    check_cleared();
    clock_cycles(4);
    check_cleared();
    rst_n = 1'b1;
    t = thermometer(12);
    clock_cycles(6);
    if (code !== 5'd12) release_errors++;
    #(HALF - 0.02) rst_n = 1'b0;
    #0.01 check_code();
    check_cleared();
    #0.01 clk = 1'b1;
    #0.5 check_cleared();
    #(HALF - 0.5) clk = 1'b0;

    $display("reset_checks = %0d", checks);
    $display("unknown_after_reset = %0d", unknown);
    $display("uncleared_bits = %0d", uncleared);
    $display("release_errors = %0d", release_errors);
    $finish;
  end

endmodule
