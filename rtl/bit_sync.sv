module bit_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] d,
    output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first <= '0;
      q <= '0;
    end else begin
      first <= d;
      q <= first;
    end

endmodule
