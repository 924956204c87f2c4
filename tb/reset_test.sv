`timescale 1ns / 1ps

module reset_test;

  logic rst_n;
  logic pclk = 1'b0;
  logic clk_word = 1'b0;
  logic word_running = 1'b0;
  logic psel = 1'b0;
  logic penable = 1'b0;
  logic pwrite = 1'b0;
  logic [7:0] paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] line = '0;
  logic mon = 1'b0;

  logic [31:0] prdata;
  logic pready;
  logic pslverr;
  logic [63:0] word;
  logic word_valid;
  logic [6:0] code_ep;
  logic [6:0] code_em;
  logic [6:0] code_op;
  logic [6:0] code_om;
  logic [6:0] code_mon;
  logic [2:0] boost;

  lane_ctrl dut (.*);

  always #5 pclk = !pclk;
  always #1.6 if (word_running) clk_word = !clk_word;

  integer unknown_outputs = 0;

  task automatic check_output(input string name, input logic unknown);
    if (unknown) begin
      $display("unknown output %s at %0.1f ns with clk_word %s", name, $realtime,
               word_running ? "running" : "stopped");
      unknown_outputs = unknown_outputs + 1;
    end
  endtask

  task automatic check_outputs;
    check_output("prdata", $isunknown(prdata));
    check_output("pready", $isunknown(pready));
    check_output("pslverr", $isunknown(pslverr));
    check_output("word", $isunknown(word));
    check_output("word_valid", $isunknown(word_valid));
    check_output("code_ep", $isunknown(code_ep));
    check_output("code_em", $isunknown(code_em));
    check_output("code_op", $isunknown(code_op));
    check_output("code_om", $isunknown(code_om));
    check_output("code_mon", $isunknown(code_mon));
    check_output("boost", $isunknown(boost));
  endtask

  // reset with clk_word stopped, then again with it running
  initial begin
    // rst_n is unknown at power-up, until the pin is driven
    #1;
    for (int pass = 0; pass < 2; pass++) begin
      word_running = (pass == 1);
      rst_n = 1'b0;
      #100;
      check_outputs();
      rst_n = 1'b1;
      #20;
      check_outputs();
      #2000;
      check_outputs();
    end
    $display("logic.unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
