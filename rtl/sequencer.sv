// Training sequencer. It holds the state, the time-outs and every code
// register of the slice, and hands the steps of each state to its own unit:
// calibration of the comparator offsets, the CTLE and h1 search, and the eye
// scan. A unit asks for code changes through load strobes, which take effect
// on the same clock edge as the unit's own step.
module sequencer (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        train,
  input  logic        scan,
  input  logic        scan_next,
  input  logic        abort,
  input  logic        clear_flags,

  input  logic        codes_we,
  input  logic [24:0] codes_wdata,
  input  logic        trims_dfe_we,
  input  logic        trims_mon_we,
  input  logic [19:0] trims_wdata,
  input  logic        statics_we,
  input  logic [4:0]  statics_wdata,

  input  logic [4:0]  cal_log2,
  input  logic [4:0]  search_log2,
  input  logic [4:0]  scan_log2,
  input  logic [15:0] min_area,
  input  logic [21:0] cal_limit,
  input  logic [21:0] search_limit,
  input  logic [21:0] train_limit,
  input  logic [21:0] scan_limit,

  output logic        dwell_start,
  output logic        dwell_abort,
  output logic [4:0]  dwell_log2,
  input  logic        dwell_done,
  input  logic [31:0] ones_even,
  input  logic [31:0] ones_odd,
  input  logic [31:0] hits,
  input  logic [31:0] mask0,
  input  logic [31:0] mask1,
  input  logic        clean0,
  input  logic        clean1,

  output logic [3:0]  ctle,
  output logic [3:0]  h1,
  output logic [3:0]  vh,
  output logic [3:0]  vl,
  output logic [3:0]  pi_early,
  output logic [3:0]  pi_late,
  output logic [39:0] trim,
  output logic        cal,
  output logic        calvh,
  output logic        calvl,
  output logic        dfe_open,
  output logic        dfe_pick,
  output logic        err_late,

  output logic [3:0]  state,
  output logic        busy,
  output logic        timeout,
  output logic [3:0]  timeout_state,
  output logic        cal_fail,
  output logic [7:0]  cal_fail_mask,
  output logic        scan_ready,
  output logic [4:0]  scan_phase,
  output logic [3:0]  scan_slot,
  output logic [15:0] best_area,
  output logic [3:0]  best_ctle,
  output logic [3:0]  best_h1,
  output logic [31:0] train_cycles
);

  localparam logic [3:0] IDLE = 4'd0;
  localparam logic [3:0] CAL_DFE = 4'd1;
  localparam logic [3:0] CAL_MON = 4'd2;
  localparam logic [3:0] SEARCH = 4'd3;
  localparam logic [3:0] MISSION = 4'd4;
  localparam logic [3:0] SCAN = 4'd5;
  localparam logic [3:0] CAL_FAIL = 4'd6;
  localparam logic [3:0] TIMEOUT = 4'd7;

  logic start_pending;
  logic training;
  logic [31:0] state_timer;
  logic [31:0] train_timer;
  logic [3:0] return_state;

  logic resting;
  logic calibrating;
  logic cal_time_up;
  logic search_time_up;
  logic train_time_up;
  logic scan_time_up;
  logic cal_over;
  logic search_over;
  logic train_over;
  logic scan_over;
  logic timing_out;
  logic hold;
  logic begin_training;
  logic begin_scan;

  // calibration requests
  logic cal_dwell;
  logic cal_even_load;
  logic [2:0] cal_even_field;
  logic [4:0] cal_even_value;
  logic cal_odd_load;
  logic [2:0] cal_odd_field;
  logic [4:0] cal_odd_value;
  logic cal_pick_load;
  logic cal_pick;
  logic cal_park_load;
  logic cal_park_vh;
  logic cal_park_vl;
  logic cal_park_late;
  logic cal_dfe_done;
  logic cal_done;
  logic cal_failed;

  // search requests
  logic search_dwell;
  logic search_ctle_load;
  logic [3:0] search_ctle;
  logic search_h1_load;
  logic [3:0] search_h1;
  logic search_mask_load;
  logic [3:0] search_vh;
  logic [3:0] search_vl;
  logic search_phase_load;
  logic search_late;
  logic [3:0] search_phase;
  logic search_found;
  // The testbench watches each code's score at this level.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] scored_area;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [3:0] best_vh;
  logic [3:0] best_vl;
  logic [3:0] best_early;
  logic [3:0] best_late;

  // scan requests
  logic scan_dwell;
  logic scan_mask_load;
  logic [3:0] scan_vh;
  logic [3:0] scan_vl;
  logic scan_phase_load;
  logic scan_late;
  logic [3:0] scan_code;
  logic scan_timer_clear;
  logic scan_finished;
  logic scan_timed_out;
  logic [3:0] saved_vh;
  logic [3:0] saved_vl;
  logic [3:0] saved_early;
  logic [3:0] saved_late;
  logic saved_err_late;

  assign resting = state == IDLE || state == MISSION || state == CAL_FAIL || state == TIMEOUT;
  assign busy = !resting;
  assign calibrating = state == CAL_DFE || state == CAL_MON;

  // Time-outs are compared a clock late. In the first clock after a timer is
  // cleared the flag still belongs to the state before, so it is ignored there.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_over <= 1'b0;
      search_over <= 1'b0;
      train_over <= 1'b0;
      scan_over <= 1'b0;
    end else begin
      cal_over <= state_timer[31:10] >= cal_limit;
      search_over <= state_timer[31:10] >= search_limit;
      train_over <= train_timer[31:10] >= train_limit;
      scan_over <= state_timer[31:10] >= scan_limit;
    end
  end
  assign cal_time_up = cal_over && state_timer != '0;
  assign search_time_up = search_over && state_timer != '0;
  assign train_time_up = train_over && train_timer != '0;
  assign scan_time_up = scan_over && state_timer != '0;

  // An abort or a time-out wins over the step that a unit would take on the
  // same clock, so the units are held for that clock.
  assign timing_out = (calibrating || state == SEARCH)
                      && (train_time_up || (state == SEARCH ? search_time_up : cal_time_up));
  assign hold = abort || timing_out;
  assign begin_training = !abort && resting && (train || (state == IDLE && start_pending));
  assign begin_scan = !abort && resting && !begin_training && scan;

  always_comb begin
    case (state)
      CAL_DFE, CAL_MON: dwell_log2 = cal_log2;
      SCAN: dwell_log2 = scan_log2;
      default: dwell_log2 = search_log2;
    endcase
  end

  calibration calibrate (
    .clk(clk),
    .rst_n(rst_n),
    .restart(begin_training),
    .clear_flags(clear_flags),
    .dfe_sweeps(state == CAL_DFE),
    .monitor_sweeps(state == CAL_MON),
    .hold(hold),
    .dwell_done(dwell_done),
    .cal_log2(cal_log2),
    .ones_even(ones_even),
    .ones_odd(ones_odd),
    .hits(hits),
    .dwell_request(cal_dwell),
    .even_load(cal_even_load),
    .even_field(cal_even_field),
    .even_value(cal_even_value),
    .odd_load(cal_odd_load),
    .odd_field(cal_odd_field),
    .odd_value(cal_odd_value),
    .pick_load(cal_pick_load),
    .pick(cal_pick),
    .park_load(cal_park_load),
    .park_vh(cal_park_vh),
    .park_vl(cal_park_vl),
    .park_late(cal_park_late),
    .dfe_done(cal_dfe_done),
    .done(cal_done),
    .failed(cal_failed),
    .fail_mask(cal_fail_mask)
  );

  search search_codes (
    .clk(clk),
    .rst_n(rst_n),
    .restart(begin_training || (cal_done && !cal_failed)),
    .active(state == SEARCH && !hold),
    .ctle(ctle),
    .min_area(min_area),
    .dwell_done(dwell_done),
    .mask0(mask0),
    .mask1(mask1),
    .clean0(clean0),
    .clean1(clean1),
    .dwell_request(search_dwell),
    .ctle_load(search_ctle_load),
    .ctle_value(search_ctle),
    .h1_load(search_h1_load),
    .h1_value(search_h1),
    .mask_load(search_mask_load),
    .mask_vh(search_vh),
    .mask_vl(search_vl),
    .phase_load(search_phase_load),
    .phase_late(search_late),
    .phase_code(search_phase),
    .found(search_found),
    .scored_area(scored_area),
    .best_area(best_area),
    .best_ctle(best_ctle),
    .best_h1(best_h1),
    .best_vh(best_vh),
    .best_vl(best_vl),
    .best_early(best_early),
    .best_late(best_late)
  );

  eye_scan scan_grid (
    .clk(clk),
    .rst_n(rst_n),
    .restart(begin_scan),
    .active(state == SCAN && !abort),
    .abort(abort),
    .scan_next(scan_next),
    .time_up(scan_time_up),
    .dwell_done(dwell_done),
    .vh(vh),
    .vl(vl),
    .pi_early(pi_early),
    .pi_late(pi_late),
    .err_late(err_late),
    .dwell_request(scan_dwell),
    .mask_load(scan_mask_load),
    .mask_vh(scan_vh),
    .mask_vl(scan_vl),
    .phase_load(scan_phase_load),
    .phase_late(scan_late),
    .phase_code(scan_code),
    .timer_clear(scan_timer_clear),
    .finished(scan_finished),
    .timed_out(scan_timed_out),
    .saved_vh(saved_vh),
    .saved_vl(saved_vl),
    .saved_early(saved_early),
    .saved_late(saved_late),
    .saved_err_late(saved_err_late),
    .scan_ready(scan_ready),
    .scan_phase(scan_phase),
    .scan_slot(scan_slot)
  );

  // state, timers and flags
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      return_state <= IDLE;
      start_pending <= 1'b1;
      training <= 1'b0;
      state_timer <= '0;
      train_timer <= '0;
      train_cycles <= '0;
      dwell_start <= 1'b0;
      dwell_abort <= 1'b0;
      timeout <= 1'b0;
      timeout_state <= IDLE;
      cal_fail <= 1'b0;
    end else begin
      dwell_start <= cal_dwell || search_dwell || scan_dwell;
      dwell_abort <= 1'b0;
      if (state_timer != 32'hFFFF_FFFF)
        state_timer <= state_timer + 32'd1;
      if (training && train_timer != 32'hFFFF_FFFF)
        train_timer <= train_timer + 32'd1;
      if (clear_flags) begin
        timeout <= 1'b0;
        cal_fail <= 1'b0;
      end

      if (abort) begin
        state <= IDLE;
        state_timer <= '0;
        training <= 1'b0;
        start_pending <= 1'b0;
        if (busy)
          dwell_abort <= 1'b1;
      end else if (timing_out) begin
        state <= TIMEOUT;
        timeout <= 1'b1;
        timeout_state <= state;
        train_cycles <= train_timer;
        training <= 1'b0;
        state_timer <= '0;
        dwell_abort <= 1'b1;
      end else if (begin_training) begin
        state <= CAL_DFE;
        start_pending <= 1'b0;
        state_timer <= '0;
        train_timer <= '0;
        training <= 1'b1;
        timeout <= 1'b0;
        cal_fail <= 1'b0;
      end else if (begin_scan) begin
        state <= SCAN;
        return_state <= state;
        state_timer <= '0;
      end else if (cal_dfe_done) begin
        state <= CAL_MON;
        state_timer <= '0;
      end else if (cal_done) begin
        state_timer <= '0;
        if (cal_failed) begin
          state <= CAL_FAIL;
          cal_fail <= 1'b1;
          training <= 1'b0;
          train_cycles <= train_timer;
        end else begin
          state <= SEARCH;
        end
      end else if (search_found) begin
        state <= MISSION;
        training <= 1'b0;
        train_cycles <= train_timer;
        state_timer <= '0;
      end else if (scan_timer_clear) begin
        state_timer <= '0;
      end else if (scan_finished) begin
        state <= return_state;
        state_timer <= '0;
      end else if (scan_timed_out) begin
        state <= TIMEOUT;
        timeout <= 1'b1;
        timeout_state <= SCAN;
        state_timer <= '0;
      end else if (state > TIMEOUT) begin
        state <= IDLE;
      end
    end
  end

  // code registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ctle <= 4'd0;
      h1 <= 4'd8;
      vh <= 4'd15;
      vl <= 4'd0;
      pi_early <= 4'd15;
      pi_late <= 4'd0;
      err_late <= 1'b0;
      trim <= {8{5'd16}};
      cal <= 1'b0;
      calvh <= 1'b0;
      calvl <= 1'b0;
      dfe_open <= 1'b0;
      dfe_pick <= 1'b0;
    end else begin
      // register writes, accepted only at rest
      if (codes_we) begin
        ctle <= codes_wdata[3:0];
        h1 <= codes_wdata[7:4];
        vh <= codes_wdata[11:8];
        vl <= codes_wdata[15:12];
        pi_early <= codes_wdata[19:16];
        pi_late <= codes_wdata[23:20];
        err_late <= codes_wdata[24];
      end
      if (trims_dfe_we)
        trim[19:0] <= trims_wdata;
      if (trims_mon_we)
        trim[39:20] <= trims_wdata;
      if (statics_we) begin
        cal <= statics_wdata[0];
        calvh <= statics_wdata[1];
        calvl <= statics_wdata[2];
        dfe_open <= statics_wdata[3];
        dfe_pick <= statics_wdata[4];
      end

      // start and stop
      if (hold) begin
        cal <= 1'b0;
        calvh <= 1'b0;
        calvl <= 1'b0;
        dfe_open <= 1'b0;
      end else if (begin_training) begin
        trim <= {8{5'd16}};
        cal <= 1'b1;
        calvh <= 1'b1;
        calvl <= 1'b1;
        dfe_open <= 1'b1;
        dfe_pick <= 1'b0;
        err_late <= 1'b0;
      end

      // calibration
      if (cal_even_load)
        trim[5*cal_even_field +: 5] <= cal_even_value;
      if (cal_odd_load)
        trim[5*cal_odd_field +: 5] <= cal_odd_value;
      if (cal_pick_load)
        dfe_pick <= cal_pick;
      if (cal_park_load) begin
        calvh <= cal_park_vh;
        calvl <= cal_park_vl;
        vh <= 4'd15;
        vl <= 4'd0;
        err_late <= cal_park_late;
      end
      if (cal_done) begin
        cal <= 1'b0;
        calvh <= 1'b0;
        calvl <= 1'b0;
        dfe_open <= 1'b0;
        err_late <= 1'b0;
        if (!cal_failed)
          ctle <= 4'd0;
      end

      // search
      if (search_ctle_load)
        ctle <= search_ctle;
      if (search_h1_load)
        h1 <= search_h1;
      if (search_mask_load) begin
        vh <= search_vh;
        vl <= search_vl;
      end
      if (search_phase_load) begin
        err_late <= search_late;
        if (search_late)
          pi_late <= search_phase;
        else
          pi_early <= search_phase;
      end
      if (search_found) begin
        ctle <= best_ctle;
        h1 <= best_h1;
        vh <= best_vh;
        vl <= best_vl;
        pi_early <= best_early;
        pi_late <= best_late;
        err_late <= 1'b0;
      end

      // eye scan
      if (scan_mask_load) begin
        vh <= scan_vh;
        vl <= scan_vl;
      end
      if (scan_phase_load) begin
        err_late <= scan_late;
        if (scan_late)
          pi_late <= scan_code;
        else
          pi_early <= scan_code;
      end
      if (scan_finished || scan_timed_out) begin
        vh <= saved_vh;
        vl <= saved_vl;
        pi_early <= saved_early;
        pi_late <= saved_late;
        err_late <= saved_err_late;
      end
    end
  end

endmodule
