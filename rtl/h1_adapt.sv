module h1_adapt (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic              restart,
    input  logic              run,
    input  logic              monitor,
    input  logic              bit_now,
    input  logic              bit_before,
    input  logic signed [8:0] h1,
    output logic signed [8:0] level,
    output logic              update,
    output logic signed [8:0] h1_next,
    output logic              locked
);

  localparam int MATCHING_SAMPLES = 4096;
  localparam int FRACTION_BITS = 4;
  localparam logic signed [10:0] TRACK_LIMIT = 11'sd1008;

  // two median trackers, (1,1) at A+h1 and (1,0) at A-h1, with four fractional bits
  logic signed [10:0] track_high;
  logic signed [10:0] track_low;
  logic tracking_low;
  logic [11:0] match_count;
  logic match;
  logic signed [10:0] track;
  logic signed [10:0] track_step;

  assign track = tracking_low ? track_low : track_high;
  assign level = 9'(track >>> FRACTION_BITS);
  assign match = bit_now && (bit_before != tracking_low);

  always_comb begin
    track_step = monitor ? track + 11'sd1 : track - 11'sd1;
    if (track_step > TRACK_LIMIT) track_step = TRACK_LIMIT;
    if (track_step < -TRACK_LIMIT) track_step = -TRACK_LIMIT;
  end

  // h1 is half the difference of the two medians, rounded
  logic signed [11:0] difference;

  assign difference = 12'(track_high) - 12'(track_low) + 12'sd16;
  assign h1_next = 9'(difference >>> (FRACTION_BITS + 1));

  logic signed [8:0] h1_change;

  assign h1_change = h1_next - h1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      track_high <= '0;
      track_low <= '0;
      tracking_low <= 1'b0;
      match_count <= '0;
      update <= 1'b0;
      locked <= 1'b0;
    end else begin
      update <= 1'b0;
      // a new run starts from the reset medians, not from where the last run left them
      if (restart) begin
        track_high <= '0;
        track_low <= '0;
        tracking_low <= 1'b0;
        match_count <= '0;
        locked <= 1'b0;
      end else if (!enable) begin
        locked <= 1'b0;
      end else if (run && match) begin
        if (tracking_low) track_low <= track_step;
        else track_high <= track_step;
        match_count <= match_count + 12'd1;
        if (match_count == 12'(MATCHING_SAMPLES - 1)) begin
          tracking_low <= !tracking_low;
          update <= tracking_low;
        end
      end
      if (update && !restart) locked <= (h1_change >= -9'sd1) && (h1_change <= 9'sd1);
    end

endmodule
