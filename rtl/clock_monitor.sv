module clock_monitor #(
    parameter int WINDOW = 1024,
    parameter int LOW_COUNT = 2880,
    parameter int HIGH_COUNT = 3520
) (
    input  logic clk_word,
    input  logic word_rst_n,
    input  logic pclk,
    input  logic pclk_rst_n,
    output logic alive
);

  // clk_word edge counter in Gray code
  logic [3:0] edge_count;
  logic [3:0] edge_count_next;
  logic [3:0] gray;

  assign edge_count_next = edge_count + 4'd1;

  always_ff @(posedge clk_word or negedge word_rst_n)
    if (!word_rst_n) begin
      edge_count <= '0;
      gray <= '0;
    end else begin
      edge_count <= edge_count_next;
      gray <= edge_count_next ^ (edge_count_next >> 1);
    end

  // edges per pclk window
  logic [3:0] gray_sync;
  logic [3:0] binary;
  logic [3:0] binary_last;
  logic [3:0] step;
  logic [13:0] total;
  logic [10:0] window_count;

  bit_sync #(.WIDTH(4)) gray_synchroniser (
      .clk  (pclk),
      .rst_n(pclk_rst_n),
      .d    (gray),
      .q    (gray_sync)
  );

  always_comb for (int i = 0; i < 4; i++) binary[i] = ^(gray_sync >> i);

  assign step = binary - binary_last;

  always_ff @(posedge pclk or negedge pclk_rst_n)
    if (!pclk_rst_n) begin
      binary_last <= '0;
      total <= '0;
      window_count <= '0;
      alive <= 1'b0;
    end else begin
      binary_last <= binary;
      if (window_count == 11'(WINDOW - 1)) begin
        window_count <= '0;
        total <= {10'd0, step};
        alive <= (total >= 14'(LOW_COUNT)) && (total <= 14'(HIGH_COUNT));
      end else begin
        window_count <= window_count + 11'd1;
        total <= total + {10'd0, step};
      end
    end

endmodule
