module margin_scan #(
    parameter int SETTLE_CYCLES = 8
) (
    input  logic                     clk,
    input  logic                     rst_n,
    input  logic                     start,
    input  logic                     abort,
    input  logic signed       [ 8:0] low,
    input  logic signed       [ 8:0] high,
    input  logic              [15:0] samples,
    input  logic                     monitor,
    input  logic                     bit_now,
    input  logic                     bit_before,
    output logic                     busy,
    output logic signed       [ 8:0] level,
    output logic                     finish,
    output logic              [3:0][8:0] edges,
    output logic              [ 3:0] missing
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    COUNT
  } phase_t;

  phase_t phase;
  logic signed [8:0] high_setting;
  logic [15:0] samples_setting;
  logic [3:0] settle_count;
  logic [15:0] sample_count;
  logic [3:0] found;
  logic [3:0] disagreed;

  // pattern index: 0 ones after one, 1 ones after zero, 2 zeros after one, 3 zeros after zero
  logic [1:0] pattern;
  logic [3:0] disagreed_next;

  assign pattern = {!bit_now, !bit_before};

  always_comb begin
    disagreed_next = disagreed;
    if (monitor != bit_now) disagreed_next[pattern] = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= IDLE;
      busy <= 1'b0;
      level <= '0;
      high_setting <= '0;
      samples_setting <= '0;
      settle_count <= '0;
      sample_count <= '0;
      found <= '0;
      disagreed <= '0;
      finish <= 1'b0;
      edges <= '0;
      missing <= '0;
    end else begin
      finish <= 1'b0;
      // a start that travels with the abort of the run before begins a new run
      if (start) begin
        phase <= SETTLE;
        busy <= 1'b1;
        level <= low;
        high_setting <= high;
        samples_setting <= samples;
        found <= '0;
        edges <= '0;
        settle_count <= '0;
      end else if (abort) begin
        phase <= IDLE;
        busy <= 1'b0;
      end else begin
        case (phase)
          SETTLE: begin
            settle_count <= settle_count + 4'd1;
            if (settle_count == 4'(SETTLE_CYCLES - 1)) begin
              phase <= COUNT;
              settle_count <= '0;
              sample_count <= '0;
              disagreed <= '0;
            end
          end
          COUNT: begin
            disagreed <= disagreed_next;
            sample_count <= sample_count + 16'd1;
            if (sample_count == samples_setting - 16'd1) begin
              // ones keep their lowest disagreeing code, zeros their highest
              for (int i = 0; i < 2; i++)
                if (disagreed_next[i] && !found[i]) begin
                  edges[i] <= level;
                  found[i] <= 1'b1;
                end
              for (int i = 2; i < 4; i++)
                if (disagreed_next[i]) begin
                  edges[i] <= level;
                  found[i] <= 1'b1;
                end
              if (level >= high_setting) begin
                phase <= IDLE;
                busy <= 1'b0;
                finish <= 1'b1;
                missing <= ~(found | disagreed_next);
              end else begin
                level <= level + 9'sd1;
                phase <= SETTLE;
              end
            end
          end
          default: phase <= IDLE;
        endcase
      end
    end

endmodule
