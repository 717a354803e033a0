// Reset test of the encoder that counts unknown output bits.
`timescale 1ns / 1ps
module encoder_reset_tb;

  logic        clk;
  logic        rst_n;
  logic [30:0] t;
  logic [4:0]  code;

  int checks = 0;
  int unknown = 0;

  encoder dut (.clk(clk), .rst_n(rst_n), .t(t), .code(code));

  task automatic check_code();
    checks++;
    for (int k = 0; k < 5; k++)
      if ($isunknown(code[k])) unknown++;
  endtask

  task automatic clock_cycles(int count);
    repeat (count) begin
      #1.667 clk = 1'b1;
      #0.5 check_code();
      #1.167 clk = 1'b0;
      #0.5 check_code();
    end
  endtask

  initial begin
    clk = 1'b0;
    rst_n = 1'b1;
    t = 'x;

    // RESET WITH THE CLOCK STOPPED
    // Registers start unknown and t is unknown, as from comparators that
    // have not decided. The first edges after release must still give
    // known codes, which every register reaching its reset value ensures.
    #1 rst_n = 1'b0;
    #1 check_code();
    t = 31'h0001ffff;
    #1 rst_n = 1'b1;
    #1 check_code();
    clock_cycles(4);

    // RESET WITH THE CLOCK RUNNING
    t = 'x;
    #0.3 rst_n = 1'b0;
    #0.2 check_code();
    clock_cycles(4);
    t = 31'h00000fff;
    #0.3 rst_n = 1'b1;
    clock_cycles(4);

    $display("reset_checks = %0d", checks);
    $display("unknown_after_reset = %0d", unknown);
    $finish;
  end

endmodule
