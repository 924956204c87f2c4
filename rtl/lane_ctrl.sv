module lane_ctrl
  import lane_pkg::*;
(
    input  logic        rst_n,
    input  logic        pclk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [ 7:0] paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        clk_word,
    input  logic [31:0] line,
    input  logic        mon,
    output logic [63:0] word,
    output logic        word_valid,
    output logic [ 6:0] code_ep,
    output logic [ 6:0] code_em,
    output logic [ 6:0] code_op,
    output logic [ 6:0] code_om,
    output logic [ 6:0] code_mon,
    output logic [ 2:0] boost
);

  logic pclk_rst_n;
  logic word_rst_n;

  reset_sync pclk_reset (
      .clk       (pclk),
      .rst_n     (rst_n),
      .rst_n_sync(pclk_rst_n)
  );

  reset_sync word_reset (
      .clk       (clk_word),
      .rst_n     (rst_n),
      .rst_n_sync(word_rst_n)
  );

  // clk_word rate against pclk
  logic alive;
  logic alive_word;

  clock_monitor monitor (
      .clk_word  (clk_word),
      .word_rst_n(word_rst_n),
      .pclk      (pclk),
      .pclk_rst_n(pclk_rst_n),
      .alive     (alive)
  );

  bit_sync alive_synchroniser (
      .clk  (clk_word),
      .rst_n(word_rst_n),
      .d    (alive),
      .q    (alive_word)
  );

  // register block and the crossings
  command_t command_pclk;
  command_t command_word;
  logic command_valid;
  logic command_ready;
  logic command_update;
  status_t status_word;
  status_t status_pclk;
  logic status_update;

  apb_regs registers (
      .pclk         (pclk),
      .rst_n        (pclk_rst_n),
      .psel         (psel),
      .penable      (penable),
      .pwrite       (pwrite),
      .paddr        (paddr),
      .pwdata       (pwdata),
      .prdata       (prdata),
      .pready       (pready),
      .pslverr      (pslverr),
      .alive        (alive),
      .command      (command_pclk),
      .command_valid(command_valid),
      .command_ready(command_ready),
      .status       (status_pclk),
      .status_update(status_update),
      .boost        (boost)
  );

  bus_handshake #(
      .WIDTH($bits(command_t))
  ) command_crossing (
      .src_clk   (pclk),
      .src_rst_n (pclk_rst_n),
      .src_valid (command_valid),
      .src_data  (command_pclk),
      .src_ready (command_ready),
      .dst_clk   (clk_word),
      .dst_rst_n (word_rst_n),
      .dst_data  (command_word),
      .dst_update(command_update)
  );

  // the status copy is offered on every handshake, so its ready is not needed
  /* verilator lint_off UNUSEDSIGNAL */
  logic status_ready;
  /* verilator lint_on UNUSEDSIGNAL */

  bus_handshake #(
      .WIDTH($bits(status_t))
  ) status_crossing (
      .src_clk   (clk_word),
      .src_rst_n (word_rst_n),
      .src_valid (1'b1),
      .src_data  (status_word),
      .src_ready (status_ready),
      .dst_clk   (pclk),
      .dst_rst_n (pclk_rst_n),
      .dst_data  (status_pclk),
      .dst_update(status_update)
  );

  // data engine
  lane_engine engine (
      .clk_word      (clk_word),
      .rst_n         (word_rst_n),
      .line          (line),
      .mon           (mon),
      .alive         (alive_word),
      .command       (command_word),
      .command_update(command_update),
      .status        (status_word),
      .word          (word),
      .word_valid    (word_valid),
      .code_ep       (code_ep),
      .code_em       (code_em),
      .code_op       (code_op),
      .code_om       (code_om),
      .code_mon      (code_mon)
  );

endmodule
