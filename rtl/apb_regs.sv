module apb_regs
  import lane_pkg::*;
(
    input  logic            pclk,
    input  logic            rst_n,
    input  logic            psel,
    input  logic            penable,
    input  logic            pwrite,
    input  logic     [ 7:0] paddr,
    input  logic     [31:0] pwdata,
    output logic     [31:0] prdata,
    output logic            pready,
    output logic            pslverr,
    input  logic            alive,
    output command_t        command,
    output logic            command_valid,
    input  logic            command_ready,
    input  status_t         status,
    input  logic            status_update,
    output logic     [ 2:0] boost
);

  localparam logic [7:0] ADDR_CTRL = 8'h00;
  localparam logic [7:0] ADDR_STATUS = 8'h04;
  localparam logic [7:0] ADDR_BOOST = 8'h08;
  localparam logic [7:0] ADDR_TRIM0 = 8'h0C;
  localparam logic [7:0] ADDR_TRIM4 = 8'h1C;
  localparam logic [7:0] ADDR_H1 = 8'h20;
  localparam logic [7:0] ADDR_SCAN = 8'h24;
  localparam logic [7:0] ADDR_SCAN_EDGES = 8'h28;
  localparam logic [7:0] ADDR_PRBS_ERRORS = 8'h2C;
  localparam logic [7:0] ADDR_PRBS_BITS = 8'h30;
  localparam logic [15:0] CAL_TIMEOUT_CYCLES = 16'hFFFF;

  localparam int STATUS_WRITE_REFUSED = 16;

  logic write;
  logic setup;
  logic [2:0] trim_index;
  logic trim_address;

  // pslverr holds the decision taken in the setup phase, and a refused write changes nothing
  assign write = psel && penable && pwrite && !pslverr;
  assign setup = psel && !penable;
  assign trim_index = 3'((paddr - ADDR_TRIM0) >> 2);
  assign trim_address = paddr >= ADDR_TRIM0 && paddr <= ADDR_TRIM4 && paddr[1:0] == 2'b00;
  assign pready = 1'b1;

  // host registers
  logic adapt_en;
  logic [4:0][6:0] trim_written;
  logic [6:0] h1_written;
  logic [6:0] scan_low;
  logic [6:0] scan_high;
  logic [15:0] scan_samples;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      adapt_en <= 1'b0;
      // the boost the typical model picks (ctle.boost in tests/cases/model_tt.json)
      boost <= 3'd3;
      trim_written <= '0;
      h1_written <= '0;
      scan_low <= 7'h7F;
      scan_high <= 7'h3F;
      scan_samples <= 16'd256;
    end else if (write) begin
      case (paddr)
        ADDR_CTRL: adapt_en <= pwdata[1];
        ADDR_BOOST: boost <= pwdata[2:0];
        ADDR_H1: h1_written <= pwdata[6:0];
        ADDR_SCAN: begin
          scan_low <= pwdata[6:0];
          scan_high <= pwdata[14:8];
          scan_samples <= pwdata[31:16];
        end
        default: if (trim_address) trim_written[trim_index] <= pwdata[6:0];
      endcase
    end

  // pending commands, sent in order through one handshake
  logic pending_cal_start;
  logic pending_cal_abort;
  logic pending_scan_start;
  logic pending_scan_abort;
  logic pending_prbs_clear;
  logic pending_adapt_restart;
  logic pending_control;
  logic [5:0] pending_mask;
  logic [5:0] flight_mask;
  logic [3:0] sequence_id;
  logic launch;

  assign command_valid = pending_cal_start || pending_cal_abort || pending_scan_start || pending_scan_abort ||
      pending_prbs_clear || pending_control || (pending_mask != '0);
  assign launch = command_valid && command_ready;

  // the handshake's holding register takes this at launch
  always_comb begin
    command.sequence_id = sequence_id + 4'd1;
    command.cal_start = pending_cal_start;
    command.cal_abort = pending_cal_abort;
    command.scan_start = pending_scan_start;
    command.scan_abort = pending_scan_abort;
    command.prbs_clear = pending_prbs_clear;
    command.adapt_en = adapt_en;
    command.adapt_restart = pending_adapt_restart;
    command.write_mask = pending_mask;
    command.trim = trim_written;
    command.h1 = h1_written;
    command.scan_low = scan_low;
    command.scan_high = scan_high;
    command.scan_samples = scan_samples;
  end

  // calibration, time-out and scan state
  logic cal_busy;
  logic cal_done;
  logic cal_timeout;
  logic [4:0] cal_fail;
  logic [15:0] cal_timer;
  logic [3:0] cal_sequence;
  logic cal_seen_toggle;
  logic scan_busy;
  logic scan_done;
  logic [3:0] scan_sequence;
  logic scan_seen_toggle;
  logic [3:0][6:0] scan_edges;
  logic [3:0] scan_edge_missing;
  logic cal_request;
  logic cal_end;
  logic scan_request;
  logic scan_end;
  logic adapt_request;

  assign cal_request = write && paddr == ADDR_CTRL && pwdata[0];
  assign scan_request = write && paddr == ADDR_CTRL && pwdata[2];
  // a stopped or mistimed clk_word ends a calibration as the time-out does
  assign cal_end = cal_busy && (cal_timer == CAL_TIMEOUT_CYCLES || !alive);
  assign scan_end = scan_busy && !alive;
  assign adapt_request = write && paddr == ADDR_CTRL && pwdata[1] && !adapt_en;

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      pending_cal_start <= 1'b0;
      pending_cal_abort <= 1'b0;
      pending_scan_start <= 1'b0;
      pending_scan_abort <= 1'b0;
      pending_prbs_clear <= 1'b0;
      pending_adapt_restart <= 1'b0;
      pending_control <= 1'b0;
      pending_mask <= '0;
      flight_mask <= '0;
      sequence_id <= '0;
      cal_sequence <= '0;
      scan_sequence <= '0;
    end else begin
      if (status_update && status.command_ack == sequence_id) flight_mask <= '0;
      if (launch) begin
        sequence_id <= sequence_id + 4'd1;
        if (pending_cal_start) cal_sequence <= sequence_id + 4'd1;
        if (pending_scan_start) scan_sequence <= sequence_id + 4'd1;
        flight_mask <= flight_mask | pending_mask;
        pending_cal_start <= 1'b0;
        pending_cal_abort <= 1'b0;
        pending_scan_start <= 1'b0;
        pending_scan_abort <= 1'b0;
        pending_prbs_clear <= 1'b0;
        pending_adapt_restart <= 1'b0;
        pending_control <= 1'b0;
        pending_mask <= '0;
      end
      if (cal_request) pending_cal_start <= 1'b1;
      // a start still waiting is withdrawn, so an abort in a transfer always came before its start
      if (cal_end) begin
        if (pending_cal_start && !launch) pending_cal_start <= 1'b0;
        else pending_cal_abort <= 1'b1;
      end
      if (scan_request) pending_scan_start <= 1'b1;
      if (scan_end) begin
        if (pending_scan_start && !launch) pending_scan_start <= 1'b0;
        else pending_scan_abort <= 1'b1;
      end
      if (adapt_request) pending_adapt_restart <= 1'b1;
      if (write && paddr == ADDR_CTRL) begin
        pending_control <= 1'b1;
        if (pwdata[3]) pending_prbs_clear <= 1'b1;
      end
      if (write && paddr == ADDR_H1) pending_mask[5] <= 1'b1;
      if (write && trim_address) pending_mask[trim_index] <= 1'b1;
    end

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      cal_busy <= 1'b0;
      cal_done <= 1'b0;
      cal_timeout <= 1'b0;
      cal_fail <= '0;
      cal_timer <= '0;
      cal_seen_toggle <= 1'b0;
      scan_busy <= 1'b0;
      scan_done <= 1'b0;
      scan_seen_toggle <= 1'b0;
      scan_edges <= '0;
      scan_edge_missing <= '0;
    end else begin
      if (cal_busy) cal_timer <= cal_timer + 16'd1;
      if (status_update) begin
        cal_seen_toggle <= status.cal_done_toggle;
        scan_seen_toggle <= status.scan_done_toggle;
        if (cal_busy && !cal_end && status.cal_done_toggle != cal_seen_toggle &&
            status.cal_sequence == cal_sequence && !pending_cal_start) begin
          cal_busy <= 1'b0;
          cal_done <= 1'b1;
          cal_fail <= status.cal_fail;
        end
        if (scan_busy && !scan_end && status.scan_done_toggle != scan_seen_toggle &&
            status.scan_sequence == scan_sequence && !pending_scan_start) begin
          scan_busy <= 1'b0;
          scan_done <= 1'b1;
          scan_edges <= status.scan_edges;
          scan_edge_missing <= status.scan_edge_missing;
        end
      end
      if (cal_end) begin
        cal_busy <= 1'b0;
        cal_timeout <= 1'b1;
      end
      // a scan cut short reports every edge missing
      if (scan_end) begin
        scan_busy <= 1'b0;
        scan_done <= 1'b1;
        scan_edges <= '0;
        scan_edge_missing <= '1;
      end
      if (cal_request) begin
        cal_busy <= 1'b1;
        cal_done <= 1'b0;
        cal_timeout <= 1'b0;
        cal_fail <= '0;
        cal_timer <= '0;
      end
      if (scan_request) begin
        scan_busy <= 1'b1;
        scan_done <= 1'b0;
      end
    end

  // writes refused by an owner or a range
  logic lane_owned;
  logic scan_low_above_high;
  logic write_error;
  logic write_refused;

  // the trims, h1 and boost set what every engine measures, so each running engine owns them
  assign lane_owned = cal_busy || adapt_en || scan_busy;
  assign scan_low_above_high = code_value(pwdata[6:0]) > code_value(pwdata[14:8]);

  always_comb begin
    write_error = 1'b0;
    case (paddr)
      ADDR_CTRL:
      write_error = pwdata[31:4] != '0 || (pwdata[0] && pwdata[2]) || (pwdata[0] && lane_owned) ||
          (pwdata[2] && (cal_busy || scan_busy));
      ADDR_STATUS: write_error = 1'b0;
      ADDR_BOOST: write_error = pwdata[31:3] != '0 || lane_owned;
      ADDR_H1: write_error = pwdata[31:7] != '0 || lane_owned;
      ADDR_SCAN:
      write_error = pwdata[7] || pwdata[15] || pwdata[31:16] == '0 || scan_low_above_high || scan_busy;
      default: write_error = !trim_address || pwdata[31:7] != '0 || lane_owned;
    endcase
  end

  // sticky until a one is written to its STATUS bit, because reads poll STATUS
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) write_refused <= 1'b0;
    else if (psel && penable && pwrite && pslverr) write_refused <= 1'b1;
    else if (write && paddr == ADDR_STATUS && pwdata[STATUS_WRITE_REFUSED]) write_refused <= 1'b0;

  // read data and errors, registered in the setup phase
  logic [5:0] view_written;
  logic [31:0] read_value;
  logic read_error;

  logic [4:0][6:0] status_trim;

  assign view_written = pending_mask | flight_mask;
  assign status_trim = status.trim;

  always_comb begin
    read_value = '0;
    read_error = 1'b0;
    case (paddr)
      ADDR_CTRL: read_value = {30'd0, adapt_en, 1'b0};
      ADDR_STATUS:
      read_value = {
        14'd0,
        scan_busy,
        write_refused,
        status.prbs_lock,
        scan_edge_missing,
        scan_done,
        status.adapt_locked,
        cal_fail,
        cal_timeout,
        cal_done,
        cal_busy,
        alive
      };
      ADDR_BOOST: read_value = {29'd0, boost};
      ADDR_H1: read_value = {25'd0, view_written[5] ? h1_written : status.h1};
      ADDR_SCAN: read_value = {scan_samples, 1'b0, scan_high, 1'b0, scan_low};
      ADDR_SCAN_EDGES:
      read_value = {1'b0, scan_edges[3], 1'b0, scan_edges[2], 1'b0, scan_edges[1], 1'b0, scan_edges[0]};
      ADDR_PRBS_ERRORS: read_value = status.prbs_errors;
      ADDR_PRBS_BITS: read_value = status.prbs_bits;
      default:
      if (trim_address)
        read_value = {
          25'd0, view_written[trim_index] ? trim_written[trim_index] : status_trim[trim_index]
        };
      else read_error = 1'b1;
    endcase
  end

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      prdata <= '0;
      pslverr <= 1'b0;
    end else if (setup) begin
      prdata <= pwrite ? '0 : read_value;
      pslverr <= pwrite ? write_error : read_error;
    end

endmodule
