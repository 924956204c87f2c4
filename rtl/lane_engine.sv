module lane_engine
  import lane_pkg::*;
(
    input  logic            clk_word,
    input  logic            rst_n,
    input  logic     [31:0] line,
    input  logic            mon,
    input  logic            alive,
    input  command_t        command,
    input  logic            command_update,
    output status_t         status,
    output logic     [63:0] word,
    output logic            word_valid,
    output logic     [ 6:0] code_ep,
    output logic     [ 6:0] code_em,
    output logic     [ 6:0] code_op,
    output logic     [ 6:0] code_om,
    output logic     [ 6:0] code_mon
);

  // capture half a period after the launching edge
  logic [31:0] group;
  logic monitor;

  always_ff @(negedge clk_word or negedge rst_n)
    if (!rst_n) begin
      group <= '0;
      monitor <= 1'b0;
    end else begin
      group <= line;
      monitor <= mon;
    end

  // word assembly and the previous bit of line[0]
  logic [31:0] first_group;
  logic second;
  logic bit_before;
  logic [3:0] startup_cycles;

  // the deserialiser's latches have no reset, so the words of the first 15 cycles are not offered
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      first_group <= '0;
      second <= 1'b0;
      word <= '0;
      word_valid <= 1'b0;
      bit_before <= 1'b0;
      startup_cycles <= '0;
    end else begin
      second <= !second;
      bit_before <= group[31];
      if (startup_cycles != '1) startup_cycles <= startup_cycles + 4'd1;
      word_valid <= second && startup_cycles == '1;
      if (second) word <= {group, first_group};
      else first_group <= group;
    end

  // commands from pclk
  logic cal_start;
  logic cal_abort;
  logic scan_start;
  logic scan_abort;
  logic prbs_clear;
  logic adapt_en;
  logic adapt_restart;
  logic [3:0] command_ack;

  assign cal_start = command_update && command.cal_start;
  assign cal_abort = command_update && command.cal_abort;
  assign scan_start = command_update && command.scan_start;
  assign scan_abort = command_update && command.scan_abort;
  assign prbs_clear = command_update && command.prbs_clear;
  assign adapt_restart = command_update && command.adapt_restart;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      adapt_en <= 1'b0;
      command_ack <= '0;
    end else if (command_update) begin
      adapt_en <= command.adapt_en;
      command_ack <= command.sequence_id;
    end

  // calibration
  logic cal_busy;
  logic [2:0] cal_slicer;
  logic signed [8:0] cal_trial;
  logic cal_finish;
  logic [4:0] cal_fail;
  logic [4:0][6:0] cal_result;
  logic [3:0] cal_sequence;
  logic cal_done_toggle;

  offset_cal calibration (
      .clk    (clk_word),
      .rst_n  (rst_n),
      .start  (cal_start),
      .abort  (cal_abort || (cal_busy && !alive)),
      .group  (group),
      .monitor(monitor),
      .busy   (cal_busy),
      .slicer (cal_slicer),
      .trial  (cal_trial),
      .finish (cal_finish),
      .fail   (cal_fail),
      .result (cal_result)
  );

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      cal_sequence <= '0;
      cal_done_toggle <= 1'b0;
    end else begin
      if (cal_start) cal_sequence <= command.sequence_id;
      if (cal_finish) cal_done_toggle <= !cal_done_toggle;
    end

  // adaptation
  logic scan_busy;
  logic signed [8:0] adapt_level;
  logic adapt_update;
  logic signed [8:0] adapt_h1;
  logic adapt_locked;
  logic signed [8:0] h1;

  h1_adapt adaptation (
      .clk       (clk_word),
      .rst_n     (rst_n),
      .enable    (adapt_en),
      .restart   (adapt_restart),
      .run       (alive && !cal_busy && !scan_busy),
      .monitor   (monitor),
      .bit_now   (group[0]),
      .bit_before(bit_before),
      .h1        (h1),
      .level     (adapt_level),
      .update    (adapt_update),
      .h1_next   (adapt_h1),
      .locked    (adapt_locked)
  );

  // margin scan
  logic signed [8:0] scan_level;
  logic scan_finish;
  logic [3:0][8:0] scan_edges;
  logic [3:0] scan_missing;
  logic [3:0] scan_sequence;
  logic scan_done_toggle;

  margin_scan scan (
      .clk       (clk_word),
      .rst_n     (rst_n),
      // a start can travel with the abort of a calibration that timed out
      .start     (scan_start && (!cal_busy || cal_abort)),
      .abort     (scan_abort || (scan_busy && !alive)),
      .low       (code_value(command.scan_low)),
      .high      (code_value(command.scan_high)),
      .samples   (command.scan_samples),
      .monitor   (monitor),
      .bit_now   (group[0]),
      .bit_before(bit_before),
      .busy      (scan_busy),
      .level     (scan_level),
      .finish    (scan_finish),
      .edges     (scan_edges),
      .missing   (scan_missing)
  );

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      scan_sequence <= '0;
      scan_done_toggle <= 1'b0;
    end else begin
      if (scan_start) scan_sequence <= command.sequence_id;
      if (scan_finish) scan_done_toggle <= !scan_done_toggle;
    end

  // trims and h1
  logic [4:0][6:0] trim;
  logic [4:0][6:0] trim_next;
  logic [4:0][6:0] trim_before;
  logic [4:0][6:0] trim_written;
  logic [5:0] write_mask;

  assign trim_written = command.trim;
  assign write_mask = command.write_mask;

  always_comb begin
    trim_next = trim;
    // a result that lands as the time-out crosses is undone with the rest
    if (cal_abort) trim_next = trim_before;
    else if (cal_finish && cal_fail == '0) trim_next = cal_result;
    // writes follow the abort that they travel with, so they are kept
    if (command_update)
      for (int i = 0; i < 5; i++) if (write_mask[i]) trim_next[i] = trim_written[i];
  end

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      trim <= '0;
      trim_before <= '0;
      h1 <= '0;
    end else begin
      trim <= trim_next;
      if (cal_start) trim_before <= trim_next;
      if (adapt_update && adapt_en) h1 <= adapt_h1;
      if (command_update && write_mask[5]) h1 <= code_value(command.h1);
    end

  // slicer codes
  logic signed [8:0] monitor_level;
  logic [6:0] force_code;

  // the idle monitor sits at its trim, because a high DAC code draws current for nothing
  assign monitor_level = scan_busy ? scan_level : (adapt_en ? adapt_level : 9'sd0);
  assign force_code = (cal_slicer == 3'(SLICER_EP) || cal_slicer == 3'(SLICER_OP)) ? 7'h7F : 7'h3F;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      code_ep <= '0;
      code_em <= '0;
      code_op <= '0;
      code_om <= '0;
      code_mon <= '0;
    end else begin
      code_ep <= code_word(code_value(trim[SLICER_EP]) + h1);
      code_em <= code_word(code_value(trim[SLICER_EM]) - h1);
      code_op <= code_word(code_value(trim[SLICER_OP]) + h1);
      code_om <= code_word(code_value(trim[SLICER_OM]) - h1);
      code_mon <= code_word(code_value(trim[SLICER_MON]) + monitor_level);
      // a slicer under test takes the trial code, and the other phase is forced to fix the mux select
      if (cal_busy)
        case (cal_slicer)
          3'(SLICER_EP), 3'(SLICER_EM): begin
            if (cal_slicer == 3'(SLICER_EP)) code_ep <= code_word(cal_trial);
            else code_em <= code_word(cal_trial);
            code_op <= force_code;
            code_om <= force_code;
          end
          3'(SLICER_OP), 3'(SLICER_OM): begin
            if (cal_slicer == 3'(SLICER_OP)) code_op <= code_word(cal_trial);
            else code_om <= code_word(cal_trial);
            code_ep <= force_code;
            code_em <= force_code;
          end
          default: code_mon <= code_word(cal_trial);
        endcase
    end

  // prbs
  logic prbs_lock;
  logic [31:0] prbs_errors;
  logic [31:0] prbs_bits;

  prbs_checker prbs (
      .clk       (clk_word),
      .rst_n     (rst_n),
      .word      (word),
      .word_valid(word_valid),
      .clear     (prbs_clear),
      .lock      (prbs_lock),
      .errors    (prbs_errors),
      .bits      (prbs_bits)
  );

  // status for the holding register
  logic [3:0][6:0] scan_edge_codes;

  always_comb for (int i = 0; i < 4; i++) scan_edge_codes[i] = code_word(scan_edges[i]);

  always_comb begin
    status.command_ack = command_ack;
    status.cal_sequence = cal_sequence;
    status.cal_done_toggle = cal_done_toggle;
    status.cal_fail = cal_fail;
    status.scan_sequence = scan_sequence;
    status.scan_done_toggle = scan_done_toggle;
    status.scan_edge_missing = scan_missing;
    status.scan_edges = scan_edge_codes;
    status.adapt_locked = adapt_locked;
    status.prbs_lock = prbs_lock;
    status.prbs_errors = prbs_errors;
    status.prbs_bits = prbs_bits;
    status.trim = trim;
    status.h1 = code_word(h1);
  end

endmodule
