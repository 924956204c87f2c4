module prbs_checker
  import lane_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic [63:0] word,
    input  logic        word_valid,
    input  logic        clear,
    output logic        lock,
    output logic [31:0] errors,
    output logic [31:0] bits
);

  localparam int LOCK_DROP_ERRORS = 8;

  logic [6:0] history;
  logic history_valid;
  logic [6:0] state;

  // self-synchronising check, b[n] = b[n-6] xor b[n-7]
  logic [70:0] received;
  logic [63:0] syndrome;

  assign received = {word, history};

  always_comb
    for (int j = 0; j < 64; j++) syndrome[j] = received[j+7] ^ received[j+1] ^ received[j];

  // local generator seeded from the received word
  logic [63:0] expected;
  logic [63:0] mismatch;
  logic [6:0] error_count;

  function automatic logic [63:0] generate_word(input logic [6:0] seed);
    logic [70:0] stream;
    stream = {64'd0, seed};
    for (int j = 0; j < 64; j++) stream[j+7] = stream[j+1] ^ stream[j];
    return stream[70:7];
  endfunction

  assign expected = generate_word(state);

  assign mismatch = expected ^ word;
  assign error_count = count_ones(mismatch);

  logic stuck_word;
  logic clean_word;

  assign stuck_word = (word == '0) || (word == '1);
  assign clean_word = history_valid && (syndrome == '0) && !stuck_word;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      history_valid <= 1'b0;
      state <= '0;
      lock <= 1'b0;
    end else if (word_valid) begin
      history <= word[63:57];
      history_valid <= 1'b1;
      if (!lock) begin
        lock <= clean_word;
        state <= word[63:57];
      end else begin
        lock <= !stuck_word && (error_count < 7'(LOCK_DROP_ERRORS));
        state <= expected[63:57];
      end
    end

  // saturating counters
  logic [32:0] errors_sum;
  logic [32:0] bits_sum;

  assign errors_sum = {1'b0, errors} + {26'd0, error_count};
  assign bits_sum = {1'b0, bits} + 33'd64;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      errors <= '0;
      bits <= '0;
    end else if (clear) begin
      errors <= '0;
      bits <= '0;
    end else if (word_valid && lock) begin
      errors <= errors_sum[32] ? '1 : errors_sum[31:0];
      bits <= bits_sum[32] ? '1 : bits_sum[31:0];
    end

endmodule
