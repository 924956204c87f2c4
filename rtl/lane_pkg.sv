package lane_pkg;

  // slicer order in TRIM0 to TRIM4 and cal_fail
  localparam int SLICER_EP = 0;
  localparam int SLICER_EM = 1;
  localparam int SLICER_OP = 2;
  localparam int SLICER_OM = 3;
  localparam int SLICER_MON = 4;

  typedef struct packed {
    logic [3:0] sequence_id;
    logic cal_start;
    logic cal_abort;
    logic scan_start;
    logic scan_abort;
    logic prbs_clear;
    logic adapt_en;
    logic adapt_restart;
    logic [5:0] write_mask;
    logic [4:0][6:0] trim;
    logic [6:0] h1;
    logic [6:0] scan_low;
    logic [6:0] scan_high;
    logic [15:0] scan_samples;
  } command_t;

  typedef struct packed {
    logic [3:0] command_ack;
    logic [3:0] cal_sequence;
    logic cal_done_toggle;
    logic [4:0] cal_fail;
    logic [3:0] scan_sequence;
    logic scan_done_toggle;
    logic [3:0] scan_edge_missing;
    logic [3:0][6:0] scan_edges;
    logic adapt_locked;
    logic prbs_lock;
    logic [31:0] prbs_errors;
    logic [31:0] prbs_bits;
    logic [4:0][6:0] trim;
    logic [6:0] h1;
  } status_t;

  // sign-magnitude code to a signed value
  function automatic logic signed [8:0] code_value(input logic [6:0] code);
    logic signed [8:0] magnitude;
    magnitude = $signed({3'b000, code[5:0]});
    return code[6] ? -magnitude : magnitude;
  endfunction

  // signed value to a sign-magnitude code, saturated at full scale
  function automatic logic [6:0] code_word(input logic signed [8:0] value);
    logic [5:0] magnitude;
    if (value > 9'sd63) return 7'h3F;
    if (value < -9'sd63) return 7'h7F;
    magnitude = (value < 0) ? 6'(-value) : 6'(value);
    return {value < 0, magnitude};
  endfunction

  function automatic logic [6:0] count_ones(input logic [63:0] bits);
    logic [6:0] total;
    total = '0;
    for (int i = 0; i < 64; i++) total = total + {6'd0, bits[i]};
    return total;
  endfunction

endpackage
