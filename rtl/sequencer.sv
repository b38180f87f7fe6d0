// Training sequencer. After reset, or on command, it calibrates the offsets
// with the input shorted (DFE comparators two at a time on the data lanes,
// monitor comparators one at a time through the error bit), then searches
// every CTLE code for the largest mask that holds MER 1e-3 in both
// conditioned eyes, takes the middle of the codes that share it, sets h1 from
// the two eye centres and enters mission mode.
// Every state that waits on the slice has a time-out, and the eye scan steps
// the whole grid one point at a time, holding each result until it is read.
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

  localparam logic [3:0] SETUP = 4'd0;
  localparam logic [3:0] WAIT = 4'd1;
  localparam logic [3:0] FINISH = 4'd2;
  localparam logic [3:0] MASKS = 4'd3;
  localparam logic [3:0] AREA = 4'd4;
  localparam logic [3:0] HOLD = 4'd5;
  localparam logic [3:0] DECIDE = 4'd6;
  localparam logic [3:0] EDGE = 4'd7;
  localparam logic [3:0] SCORE = 4'd8;

  // trim fields, 5 bits each, in this order
  localparam int DEP = 0;
  localparam int DEM = 1;
  localparam int DOP = 2;
  localparam int DOM = 3;
  localparam int MHE = 4;
  localparam int MLE = 5;
  localparam int MHL = 6;
  localparam int MLL = 7;

  logic [3:0] step;
  logic [1:0] sweep;
  logic [4:0] code;
  logic start_pending;
  logic [31:0] state_timer;
  logic [31:0] train_timer;
  logic training;

  // search
  logic [3:0] slot;
  logic [3:0] run_length [2];
  logic run_from_bottom [2];
  logic [3:0] best_length [2];
  logic [3:0] best_start [2];
  logic [15:0] slot_hits [2];
  logic [15:0] last_hits [2];
  logic [15:0] run_below [2];
  logic run_known [2];
  logic [15:0] best_below [2];
  logic [15:0] best_above [2];
  logic best_known [2];
  logic signed [1:0] lean [2];
  logic [1:0] edge_index;
  logic [4:0] edge_low;
  logic [4:0] edge_high;
  logic [4:0] early_edge [2];
  logic [4:0] late_edge [2];
  logic [3:0] mask_low [2];
  logic [3:0] mask_high [2];
  logic [3:0] estimate_h1;
  logic [3:0] best_vh;
  logic [3:0] best_vl;
  logic [3:0] best_early;
  logic [3:0] best_late;
  logic [3:0] last_best;
  logic plateau_open;
  logic [4:0] plateau_sum;
  logic confirm;

  // scan
  logic [3:0] return_state;
  logic [3:0] saved_vh;
  logic [3:0] saved_vl;
  logic [3:0] saved_early;
  logic [3:0] saved_late;
  logic saved_err_late;

  logic clean [2];
  logic edge_clean;
  logic [4:0] edge_mid;
  logic [4:0] next_low;
  logic [4:0] next_high;
  logic [15:0] area [2];
  logic [15:0] code_area;
  logic [15:0] scored_area;
  logic [6:0] h1_sum;
  logic [3:0] height [2];
  logic [3:0] half_height [2];
  logic [3:0] placed_low [2];

  logic even_update;
  logic odd_update;
  logic [31:0] even_count;
  logic [31:0] odd_count;
  logic [4:0] even_trim;
  logic [4:0] odd_trim;
  logic even_found;
  logic odd_found;
  logic tracker_clear;

  logic resting;
  logic cal_time_up;
  logic search_time_up;
  logic train_time_up;
  logic scan_time_up;
  logic cal_over;
  logic search_over;
  logic train_over;
  logic scan_over;

  assign clean[0] = clean0;
  assign clean[1] = clean1;
  assign slot_hits[0] = (mask0[31:16] != '0) ? 16'hFFFF : mask0[15:0];
  assign slot_hits[1] = (mask1[31:16] != '0) ? 16'hFFFF : mask1[15:0];

  // calibration trackers, on counts registered during the dwell's drain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      even_count <= '0;
      odd_count <= '0;
    end else begin
      even_count <= (state == CAL_DFE) ? ones_even : hits;
      odd_count <= ones_odd;
    end
  end
  assign even_update = (state == CAL_DFE || state == CAL_MON) && step == WAIT && dwell_done;
  assign odd_update = (state == CAL_DFE) && step == WAIT && dwell_done;

  trim_tracker even_tracker (
    .clk(clk),
    .rst_n(rst_n),
    .clear(tracker_clear),
    .update(even_update),
    .code(code),
    .count(even_count),
    .length_log2(cal_log2),
    .trim(even_trim),
    .found(even_found)
  );

  trim_tracker odd_tracker (
    .clk(clk),
    .rst_n(rst_n),
    .clear(tracker_clear),
    .update(odd_update),
    .code(code),
    .count(odd_count),
    .length_log2(cal_log2),
    .trim(odd_trim),
    .found(odd_found)
  );

  // eye centres, h1 and the half-height masks from the vertical scan
  always_comb begin
    for (int p = 0; p < 2; p++) begin
      height[p] = best_length[p];
      half_height[p] = (height[p] + 4'd1) >> 1;
      placed_low[p] = best_start[p] + ((height[p] - half_height[p]) >> 1);
    end
    // A run's centre is only known to half a slot, and with runs of equal
    // length every other distance between the centres falls exactly between
    // two h1 codes. The slots just outside the run tell which way the eye
    // reaches further, so each centre leans a quarter slot toward the
    // neighbour with fewer hits. A run that ends at the DAC range does not lean.
    for (int p = 0; p < 2; p++) begin
      if (!best_known[p] || best_below[p] == best_above[p])
        lean[p] = 2'sd0;
      else if (best_below[p] < best_above[p])
        lean[p] = -2'sd1;
      else
        lean[p] = 2'sd1;
    end
    // h1 code k has (2k - 15) x 5.5 mV, half the distance between the centres,
    // here in quarter slots
    h1_sum = 7'd64 + {1'b0, best_start[1], 2'b0} + {2'b0, best_length[1], 1'b0}
             - {1'b0, best_start[0], 2'b0} - {2'b0, best_length[0], 1'b0}
             + {{5{lean[1][1]}}, lean[1]} - {{5{lean[0][1]}}, lean[0]};
  end

  // middle of the codes that share the best area, rounded up
  assign plateau_sum = {1'b0, best_ctle} + {1'b0, last_best} + 5'd1;

  // binary search for the outermost clean phase on one side
  assign edge_clean = clean[edge_index[1]];
  assign edge_mid = (edge_low + edge_high) >> 1;
  always_comb begin
    next_low = edge_low;
    next_high = edge_high;
    if (edge_index[0] == 1'b0) begin
      if (edge_clean)
        next_high = edge_mid;
      else
        next_low = edge_mid + 5'd1;
    end else begin
      if (edge_clean)
        next_low = edge_mid + 5'd1;
      else
        next_high = edge_mid;
    end
  end

  // Area of an eye in slot-steps: its whole clean run times the width of its
  // half-height mask, and the smaller eye counts. The run is used, not the mask
  // height, because the rounded half-height scores a 6-slot run like a 5-slot one.
  always_comb begin
    for (int p = 0; p < 2; p++) begin
      if (early_edge[p] <= 5'd15 && late_edge[p] >= 5'd1)
        area[p] = {12'b0, height[p]} * (16'd15 - {11'b0, early_edge[p]} + {11'b0, late_edge[p]} - 16'd1);
      else
        area[p] = '0;
    end
    code_area = (area[0] < area[1]) ? area[0] : area[1];
  end

  assign resting = state == IDLE || state == MISSION || state == CAL_FAIL || state == TIMEOUT;
  assign busy = !resting;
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

  always_comb begin
    case (state)
      CAL_DFE, CAL_MON: dwell_log2 = cal_log2;
      SCAN: dwell_log2 = scan_log2;
      default: dwell_log2 = search_log2;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      step <= SETUP;
      sweep <= '0;
      code <= '0;
      start_pending <= 1'b1;
      state_timer <= '0;
      train_timer <= '0;
      training <= 1'b0;
      dwell_start <= 1'b0;
      dwell_abort <= 1'b0;
      tracker_clear <= 1'b0;

      ctle <= 4'd0;
      h1 <= 4'd8;
      vh <= 4'd15;
      vl <= 4'd0;
      pi_early <= 4'd15;
      pi_late <= 4'd0;
      trim <= {8{5'd16}};
      cal <= 1'b0;
      calvh <= 1'b0;
      calvl <= 1'b0;
      dfe_open <= 1'b0;
      dfe_pick <= 1'b0;
      err_late <= 1'b0;

      timeout <= 1'b0;
      timeout_state <= IDLE;
      cal_fail <= 1'b0;
      cal_fail_mask <= '0;
      scan_ready <= 1'b0;
      scan_phase <= '0;
      scan_slot <= '0;
      best_area <= '0;
      last_best <= '0;
      plateau_open <= 1'b0;
      confirm <= 1'b0;
      scored_area <= '0;
      best_ctle <= '0;
      best_h1 <= 4'd8;
      train_cycles <= '0;

      slot <= '0;
      edge_index <= '0;
      edge_low <= '0;
      edge_high <= 5'd16;
      estimate_h1 <= 4'd8;
      best_vh <= 4'd15;
      best_vl <= 4'd0;
      best_early <= 4'd15;
      best_late <= 4'd0;
      return_state <= IDLE;
      saved_vh <= 4'd15;
      saved_vl <= 4'd0;
      saved_early <= 4'd15;
      saved_late <= 4'd0;
      saved_err_late <= 1'b0;
      for (int p = 0; p < 2; p++) begin
        run_length[p] <= '0;
        run_from_bottom[p] <= 1'b0;
        best_length[p] <= '0;
        best_start[p] <= '0;
        last_hits[p] <= '0;
        run_below[p] <= '0;
        run_known[p] <= 1'b0;
        best_below[p] <= '0;
        best_above[p] <= '0;
        best_known[p] <= 1'b0;
        early_edge[p] <= 5'd16;
        late_edge[p] <= 5'd0;
        mask_low[p] <= '0;
        mask_high[p] <= '0;
      end
    end else begin
      dwell_start <= 1'b0;
      dwell_abort <= 1'b0;
      tracker_clear <= 1'b0;
      if (state_timer != 32'hFFFF_FFFF)
        state_timer <= state_timer + 32'd1;
      if (training && train_timer != 32'hFFFF_FFFF)
        train_timer <= train_timer + 32'd1;
      if (clear_flags) begin
        timeout <= 1'b0;
        cal_fail <= 1'b0;
        cal_fail_mask <= '0;
      end

      // writes from the registers, which accept them only at rest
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

      if (abort) begin
        state <= IDLE;
        step <= SETUP;
        state_timer <= '0;
        training <= 1'b0;
        start_pending <= 1'b0;
        scan_ready <= 1'b0;
        cal <= 1'b0;
        calvh <= 1'b0;
        calvl <= 1'b0;
        dfe_open <= 1'b0;
        if (busy)
          dwell_abort <= 1'b1;
      end else if ((state == CAL_DFE || state == CAL_MON || state == SEARCH) &&
                   (train_time_up || (state == SEARCH ? search_time_up : cal_time_up))) begin
        state <= TIMEOUT;
        timeout <= 1'b1;
        timeout_state <= state;
        train_cycles <= train_timer;
        training <= 1'b0;
        state_timer <= '0;
        dwell_abort <= 1'b1;
        step <= SETUP;
        cal <= 1'b0;
        calvh <= 1'b0;
        calvl <= 1'b0;
        dfe_open <= 1'b0;
      end else begin
        case (state)
          IDLE, MISSION, CAL_FAIL, TIMEOUT: begin
            if (train || (state == IDLE && start_pending)) begin
              state <= CAL_DFE;
              step <= SETUP;
              sweep <= '0;
              code <= '0;
              start_pending <= 1'b0;
              state_timer <= '0;
              train_timer <= '0;
              training <= 1'b1;
              tracker_clear <= 1'b1;
              timeout <= 1'b0;
              cal_fail <= 1'b0;
              cal_fail_mask <= '0;
              best_area <= '0;
              last_best <= '0;
              plateau_open <= 1'b0;
              confirm <= 1'b0;
              trim <= {8{5'd16}};
              cal <= 1'b1;
              calvh <= 1'b1;
              calvl <= 1'b1;
              dfe_open <= 1'b1;
              dfe_pick <= 1'b0;
              err_late <= 1'b0;
            end else if (scan) begin
              state <= SCAN;
              step <= SETUP;
              return_state <= state;
              state_timer <= '0;
              scan_phase <= '0;
              scan_slot <= '0;
              saved_vh <= vh;
              saved_vl <= vl;
              saved_early <= pi_early;
              saved_late <= pi_late;
              saved_err_late <= err_late;
            end
          end

          CAL_DFE: begin
            case (step)
              SETUP: begin
                dfe_pick <= sweep[0];
                if (sweep[0] == 1'b0) begin
                  trim[5*DEP +: 5] <= code;
                  trim[5*DOP +: 5] <= code;
                end else begin
                  trim[5*DEM +: 5] <= code;
                  trim[5*DOM +: 5] <= code;
                end
                dwell_start <= 1'b1;
                step <= WAIT;
              end
              WAIT: begin
                if (dwell_done) begin
                  if (code == 5'd31)
                    step <= FINISH;
                  else begin
                    code <= code + 5'd1;
                    step <= SETUP;
                  end
                end
              end
              default: begin
                if (sweep[0] == 1'b0) begin
                  trim[5*DEP +: 5] <= even_trim;
                  trim[5*DOP +: 5] <= odd_trim;
                  cal_fail_mask[DEP] <= !even_found;
                  cal_fail_mask[DOP] <= !odd_found;
                  sweep <= 2'd1;
                end else begin
                  trim[5*DEM +: 5] <= even_trim;
                  trim[5*DOM +: 5] <= odd_trim;
                  cal_fail_mask[DEM] <= !even_found;
                  cal_fail_mask[DOM] <= !odd_found;
                  sweep <= 2'd0;
                  state <= CAL_MON;
                  state_timer <= '0;
                end
                tracker_clear <= 1'b1;
                code <= '0;
                step <= SETUP;
              end
            endcase
          end

          CAL_MON: begin
            case (step)
              SETUP: begin
                // high comparators with VL far below, low ones with VH far above
                calvh <= !sweep[1];
                calvl <= sweep[1];
                vl <= 4'd0;
                vh <= 4'd15;
                err_late <= sweep[0];
                case (sweep)
                  2'd0: trim[5*MHE +: 5] <= code;
                  2'd1: trim[5*MHL +: 5] <= code;
                  2'd2: trim[5*MLE +: 5] <= code;
                  default: trim[5*MLL +: 5] <= code;
                endcase
                dwell_start <= 1'b1;
                step <= WAIT;
              end
              WAIT: begin
                if (dwell_done) begin
                  if (code == 5'd31)
                    step <= FINISH;
                  else begin
                    code <= code + 5'd1;
                    step <= SETUP;
                  end
                end
              end
              default: begin
                case (sweep)
                  2'd0: begin
                    trim[5*MHE +: 5] <= even_trim;
                    cal_fail_mask[MHE] <= !even_found;
                  end
                  2'd1: begin
                    trim[5*MHL +: 5] <= even_trim;
                    cal_fail_mask[MHL] <= !even_found;
                  end
                  2'd2: begin
                    trim[5*MLE +: 5] <= even_trim;
                    cal_fail_mask[MLE] <= !even_found;
                  end
                  default: begin
                    trim[5*MLL +: 5] <= even_trim;
                    cal_fail_mask[MLL] <= !even_found;
                  end
                endcase
                tracker_clear <= 1'b1;
                code <= '0;
                step <= SETUP;
                sweep <= sweep + 2'd1;
                if (sweep == 2'd3) begin
                  cal <= 1'b0;
                  calvh <= 1'b0;
                  calvl <= 1'b0;
                  err_late <= 1'b0;
                  dfe_open <= 1'b0;
                  state_timer <= '0;
                  if (cal_fail_mask[6:0] != '0 || !even_found) begin
                    state <= CAL_FAIL;
                    cal_fail <= 1'b1;
                    training <= 1'b0;
                    train_cycles <= train_timer;
                  end else begin
                    state <= SEARCH;
                    ctle <= '0;
                    slot <= '0;
                    best_area <= '0;
                    last_best <= '0;
                    plateau_open <= 1'b0;
                    confirm <= 1'b0;
                    edge_index <= '0;
                    edge_low <= '0;
                    edge_high <= 5'd16;
                    for (int p = 0; p < 2; p++) begin
                      run_length[p] <= '0;
                      best_length[p] <= '0;
                      best_start[p] <= '0;
                      best_known[p] <= 1'b0;
                      early_edge[p] <= 5'd16;
                      late_edge[p] <= 5'd0;
                    end
                  end
                end
              end
            endcase
          end

          SEARCH: begin
            case (step)
              SETUP: begin
                // vertical scan of thin masks at the centre phase
                vl <= slot;
                vh <= slot + 4'd1;
                pi_early <= 4'd15;
                err_late <= 1'b0;
                dwell_start <= 1'b1;
                step <= WAIT;
              end
              WAIT: begin
                if (dwell_done) begin
                  if (slot != 4'd15) begin
                    // Clean slots beyond an eye's outer rail look like an eye too. The
                    // previous-one eye must have a hit below it, and the previous-zero
                    // eye a hit above it, so other runs are never taken.
                    for (int p = 0; p < 2; p++) begin
                      last_hits[p] <= slot_hits[p];
                      if (clean[p]) begin
                        run_length[p] <= run_length[p] + 4'd1;
                        if (run_length[p] == '0) begin
                          run_from_bottom[p] <= slot == '0;
                          run_below[p] <= last_hits[p];
                          run_known[p] <= slot != '0;
                        end
                        if (p == 1 && slot == 4'd14 && run_length[p] + 4'd1 > best_length[p]
                            && (run_length[p] == '0 ? slot != '0 : !run_from_bottom[p])) begin
                          best_length[p] <= run_length[p] + 4'd1;
                          best_start[p] <= slot - run_length[p];
                          best_known[p] <= 1'b0;
                        end
                      end else begin
                        run_length[p] <= '0;
                        if (run_length[p] > best_length[p] && (p == 0 || !run_from_bottom[p])) begin
                          best_length[p] <= run_length[p];
                          best_start[p] <= slot - run_length[p];
                          best_below[p] <= run_below[p];
                          best_above[p] <= slot_hits[p];
                          best_known[p] <= run_known[p];
                        end
                      end
                    end
                    slot <= slot + 4'd1;
                    step <= (slot == 4'd14) ? MASKS : SETUP;
                  end else begin
                    edge_low <= next_low;
                    edge_high <= next_high;
                    if (next_low == next_high) begin
                      case (edge_index)
                        2'd0: early_edge[0] <= next_low;
                        2'd1: late_edge[0] <= next_low;
                        2'd2: early_edge[1] <= next_low;
                        default: late_edge[1] <= next_low;
                      endcase
                      edge_index <= edge_index + 2'd1;
                      edge_low <= '0;
                      edge_high <= 5'd16;
                      step <= (edge_index == 2'd3) ? AREA : EDGE;
                    end else begin
                      step <= EDGE;
                    end
                  end
                end
              end
              MASKS: begin
                if (best_length[0] == '0 || best_length[1] == '0) begin
                  early_edge[0] <= 5'd16;
                  early_edge[1] <= 5'd16;
                  step <= AREA;
                end else begin
                  estimate_h1 <= h1_sum[6:3];
                  h1 <= h1_sum[6:3];
                  for (int p = 0; p < 2; p++) begin
                    mask_low[p] <= placed_low[p];
                    mask_high[p] <= placed_low[p] + half_height[p];
                  end
                  edge_index <= '0;
                  edge_low <= '0;
                  edge_high <= 5'd16;
                  step <= EDGE;
                end
              end
              EDGE: begin
                // next dwell of an edge search
                vl <= mask_low[edge_index[1]];
                vh <= mask_high[edge_index[1]];
                err_late <= edge_index[0];
                if (edge_index[0] == 1'b0)
                  pi_early <= edge_mid[3:0];
                else
                  pi_late <= edge_mid[3:0];
                dwell_start <= 1'b1;
                step <= WAIT;
              end
              AREA: begin
                scored_area <= code_area;
                step <= SCORE;
              end
              SCORE: begin
                // score this CTLE code, then the next code or the end of a pass
                if (confirm ? scored_area >= min_area && scored_area != '0 : scored_area > best_area) begin
                  best_area <= scored_area;
                  best_ctle <= ctle;
                  best_h1 <= estimate_h1;
                  best_vh <= mask_high[1];
                  best_vl <= mask_low[1];
                  best_early <= early_edge[1][3:0];
                  best_late <= late_edge[1][3:0] - 4'd1;
                end
                if (!confirm && scored_area != '0 && (scored_area > best_area
                    || (scored_area == best_area && plateau_open))) begin
                  last_best <= ctle;
                  plateau_open <= 1'b1;
                end else if (!confirm) begin
                  plateau_open <= 1'b0;
                end
                slot <= '0;
                edge_index <= '0;
                edge_low <= '0;
                edge_high <= 5'd16;
                for (int p = 0; p < 2; p++) begin
                  run_length[p] <= '0;
                  best_length[p] <= '0;
                  best_start[p] <= '0;
                  best_known[p] <= 1'b0;
                  early_edge[p] <= 5'd16;
                  late_edge[p] <= 5'd0;
                end
                if (ctle != 4'd15) begin
                  ctle <= ctle + 4'd1;
                  step <= SETUP;
                end else begin
                  step <= DECIDE;
                end
                // a repeated code ends the search, whatever its number
                if (confirm)
                  step <= DECIDE;
              end
              DECIDE: begin
                step <= SETUP;
                if (best_area >= min_area && best_area != '0 && !confirm
                    && plateau_sum[4:1] != best_ctle) begin
                  // The area is coarse, so several codes often share the best
                  // one and the first of them is the lowest boost. Run the code
                  // in the middle of them again and train on it if it still
                  // reaches the minimum, else on the first.
                  ctle <= plateau_sum[4:1];
                  confirm <= 1'b1;
                end else if (best_area >= min_area && best_area != '0) begin
                  confirm <= 1'b0;
                  state <= MISSION;
                  training <= 1'b0;
                  train_cycles <= train_timer;
                  state_timer <= '0;
                  ctle <= best_ctle;
                  h1 <= best_h1;
                  vh <= best_vh;
                  vl <= best_vl;
                  pi_early <= best_early;
                  pi_late <= best_late;
                  err_late <= 1'b0;
                end else begin
                  // nothing above the minimum: another pass until the time-out
                  ctle <= 4'd0;
                  best_area <= '0;
                  last_best <= '0;
                  plateau_open <= 1'b0;
                  confirm <= 1'b0;
                end
              end
              default: step <= SETUP;
            endcase
          end

          SCAN: begin
            case (step)
              SETUP: begin
                vl <= scan_slot;
                vh <= scan_slot + 4'd1;
                err_late <= scan_phase[4];
                if (scan_phase[4] == 1'b0)
                  pi_early <= scan_phase[3:0];
                else
                  pi_late <= scan_phase[3:0];
                dwell_start <= 1'b1;
                step <= WAIT;
              end
              WAIT: begin
                if (dwell_done) begin
                  scan_ready <= 1'b1;
                  state_timer <= '0;
                  step <= HOLD;
                end
              end
              default: begin
                if (scan_next) begin
                  scan_ready <= 1'b0;
                  step <= SETUP;
                  if (scan_slot != 4'd14) begin
                    scan_slot <= scan_slot + 4'd1;
                  end else begin
                    scan_slot <= '0;
                    scan_phase <= scan_phase + 5'd1;
                    if (scan_phase == 5'd31) begin
                      state <= return_state;
                      state_timer <= '0;
                      vh <= saved_vh;
                      vl <= saved_vl;
                      pi_early <= saved_early;
                      pi_late <= saved_late;
                      err_late <= saved_err_late;
                    end
                  end
                end else if (scan_time_up) begin
                  state <= TIMEOUT;
                  timeout <= 1'b1;
                  timeout_state <= SCAN;
                  state_timer <= '0;
                  scan_ready <= 1'b0;
                  step <= SETUP;
                  vh <= saved_vh;
                  vl <= saved_vl;
                  pi_early <= saved_early;
                  pi_late <= saved_late;
                  err_late <= saved_err_late;
                end
              end
            endcase
          end

          default: begin
            state <= IDLE;
            step <= SETUP;
          end
        endcase
      end
    end
  end

endmodule
