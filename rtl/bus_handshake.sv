module bus_handshake #(
    parameter int WIDTH = 8
) (
    input  logic             src_clk,
    input  logic             src_rst_n,
    input  logic             src_valid,
    input  logic [WIDTH-1:0] src_data,
    output logic             src_ready,
    input  logic             dst_clk,
    input  logic             dst_rst_n,
    output logic [WIDTH-1:0] dst_data,
    output logic             dst_update
);

  logic request;
  logic request_sync;
  logic acknowledge;
  logic acknowledge_sync;
  logic [WIDTH-1:0] hold;

  // source side: the holding register stays put until the copy is acknowledged
  assign src_ready = (request == acknowledge_sync);

  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      request <= 1'b0;
      hold <= '0;
    end else if (src_valid && src_ready) begin
      request <= ~request;
      hold <= src_data;
    end

  bit_sync acknowledge_synchroniser (
      .clk  (src_clk),
      .rst_n(src_rst_n),
      .d    (acknowledge),
      .q    (acknowledge_sync)
  );

  // destination side
  bit_sync request_synchroniser (
      .clk  (dst_clk),
      .rst_n(dst_rst_n),
      .d    (request),
      .q    (request_sync)
  );

  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      acknowledge <= 1'b0;
      dst_data <= '0;
      dst_update <= 1'b0;
    end else begin
      dst_update <= (request_sync != acknowledge);
      if (request_sync != acknowledge) begin
        acknowledge <= request_sync;
        dst_data <= hold;
      end
    end

endmodule
