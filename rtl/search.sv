// CTLE and h1 search. At every CTLE code a vertical scan of thin masks at the
// centre phase finds each conditioned eye as the longest clean run of slots
// with mask hits on both sides, the two eye centres give h1, and a binary
// search per eye and side finds how wide a half-height mask stays clean.
// The code scores the smaller area of its two eyes. After a pass the codes
// next to the best one whose areas lie within a sixteenth of it form a
// plateau, and the middle of the plateau is run again and trained on.
module search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        active,

  input  logic [3:0]  ctle,
  input  logic [15:0] min_area,
  input  logic        dwell_done,
  input  logic [31:0] mask0,
  input  logic [31:0] mask1,
  input  logic        clean0,
  input  logic        clean1,

  output logic        dwell_request,
  output logic        ctle_load,
  output logic [3:0]  ctle_value,
  output logic        h1_load,
  output logic [3:0]  h1_value,
  output logic        mask_load,
  output logic [3:0]  mask_vh,
  output logic [3:0]  mask_vl,
  output logic        phase_load,
  output logic        phase_late,
  output logic [3:0]  phase_code,
  output logic        found,

  output logic [15:0] scored_area,
  output logic [15:0] best_area,
  output logic [3:0]  best_ctle,
  output logic [3:0]  best_h1,
  output logic [3:0]  best_vh,
  output logic [3:0]  best_vl,
  output logic [3:0]  best_early,
  output logic [3:0]  best_late
);

  localparam logic [2:0] SETUP = 3'd0;
  localparam logic [2:0] WAIT = 3'd1;
  localparam logic [2:0] MASKS = 3'd2;
  localparam logic [2:0] EDGE = 3'd3;
  localparam logic [2:0] AREA = 3'd4;
  localparam logic [2:0] SCORE = 3'd5;
  localparam logic [2:0] DECIDE = 3'd6;
  localparam logic [2:0] PLATEAU = 3'd7;

  logic [2:0] step;

  // vertical scan
  logic [3:0] slot;
  logic clean [2];
  logic [15:0] slot_hits [2];
  logic [15:0] last_hits [2];
  logic [3:0] run_length [2];
  logic run_from_bottom [2];
  logic [15:0] run_below [2];
  logic [3:0] best_length [2];
  logic [3:0] best_start [2];
  logic [15:0] best_below [2];
  logic [15:0] best_above [2];

  // masks and edges
  logic [3:0] height [2];
  logic [3:0] half_height [2];
  logic [3:0] placed_low [2];
  logic [3:0] mask_low [2];
  logic [3:0] mask_high [2];
  logic signed [1:0] lean [2];
  logic [6:0] h1_sum;
  logic [3:0] h1_code;
  logic [3:0] estimate_h1;
  logic [1:0] edge_index;
  logic edge_eye;
  logic edge_late;
  logic [4:0] edge_low;
  logic [4:0] edge_high;
  logic [4:0] edge_mid;
  logic [3:0] edge_code;
  logic edge_clean;
  logic [4:0] next_low;
  logic [4:0] next_high;
  logic [4:0] early_edge [2];
  logic [4:0] late_edge [2];

  // scores
  logic [15:0] area [2];
  logic [15:0] code_area;
  logic [15:0] code_scores [16];
  logic [15:0] near_limit;
  logic [3:0] plateau_low;
  logic [3:0] plateau_high;
  logic grow_low;
  logic grow_high;
  logic [4:0] plateau_sum;
  logic [3:0] plateau_middle;
  logic confirm;
  logic passed;

  assign clean[0] = clean0;
  assign clean[1] = clean1;
  assign slot_hits[0] = (mask0[31:16] != '0) ? 16'hFFFF : mask0[15:0];
  assign slot_hits[1] = (mask1[31:16] != '0) ? 16'hFFFF : mask1[15:0];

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
    // neighbour with fewer hits.
    for (int p = 0; p < 2; p++) begin
      if (best_below[p] == best_above[p])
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

  assign h1_code = h1_sum[6:3];

  // binary search for the outermost clean phase on one side
  assign edge_eye = edge_index[1];
  assign edge_late = edge_index[0];
  assign edge_clean = clean[edge_eye];
  assign edge_mid = (edge_low + edge_high) >> 1;
  assign edge_code = edge_mid[3:0];
  always_comb begin
    next_low = edge_low;
    next_high = edge_high;
    if (!edge_late) begin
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

  // The dwells are noisy near 1e-3, so codes with the same exact area often
  // score a unit or two apart, and the first code of a near tie is the lowest
  // boost. Codes within a sixteenth of the best join the plateau.
  assign near_limit = best_area - (best_area >> 4);
  assign grow_low = plateau_low != 4'd0 && code_scores[plateau_low - 4'd1] >= near_limit;
  assign grow_high = plateau_high != 4'd15 && code_scores[plateau_high + 4'd1] >= near_limit;

  // middle of the plateau, rounded up
  assign plateau_sum = {1'b0, plateau_low} + {1'b0, plateau_high} + 5'd1;
  assign plateau_middle = plateau_sum[4:1];
  assign passed = best_area >= min_area && best_area != '0;

  // requests to the code registers
  always_comb begin
    dwell_request = 1'b0;
    ctle_load = 1'b0;
    ctle_value = ctle + 4'd1;
    h1_load = 1'b0;
    h1_value = h1_code;
    mask_load = 1'b0;
    mask_vh = slot + 4'd1;
    mask_vl = slot;
    phase_load = 1'b0;
    phase_late = 1'b0;
    phase_code = 4'd15;
    found = 1'b0;
    if (active) begin
      case (step)
        SETUP: begin
          mask_load = 1'b1;
          phase_load = 1'b1;
          dwell_request = 1'b1;
        end
        MASKS: h1_load = best_length[0] != '0 && best_length[1] != '0;
        EDGE: begin
          mask_load = 1'b1;
          mask_vh = mask_high[edge_eye];
          mask_vl = mask_low[edge_eye];
          phase_load = 1'b1;
          phase_late = edge_late;
          phase_code = edge_code;
          dwell_request = 1'b1;
        end
        SCORE: ctle_load = ctle != 4'd15;
        DECIDE: begin
          if (passed && !confirm && plateau_middle != best_ctle) begin
            ctle_load = 1'b1;
            ctle_value = plateau_middle;
          end else if (passed) begin
            found = 1'b1;
          end else begin
            ctle_load = 1'b1;
            ctle_value = 4'd0;
          end
        end
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= SETUP;
      slot <= '0;
      edge_index <= '0;
      edge_low <= '0;
      edge_high <= 5'd16;
      estimate_h1 <= 4'd8;
      scored_area <= '0;
      best_area <= '0;
      best_ctle <= '0;
      best_h1 <= 4'd8;
      best_vh <= 4'd15;
      best_vl <= 4'd0;
      best_early <= 4'd15;
      best_late <= 4'd0;
      plateau_low <= '0;
      plateau_high <= '0;
      confirm <= 1'b0;
      for (int code = 0; code < 16; code++)
        code_scores[code] <= '0;
      for (int p = 0; p < 2; p++) begin
        last_hits[p] <= '0;
        run_length[p] <= '0;
        run_from_bottom[p] <= 1'b0;
        run_below[p] <= '0;
        best_length[p] <= '0;
        best_start[p] <= '0;
        best_below[p] <= '0;
        best_above[p] <= '0;
        early_edge[p] <= 5'd16;
        late_edge[p] <= 5'd0;
        mask_low[p] <= '0;
        mask_high[p] <= '0;
      end
    end else if (restart) begin
      step <= SETUP;
      slot <= '0;
      edge_index <= '0;
      edge_low <= '0;
      edge_high <= 5'd16;
      best_area <= '0;
      confirm <= 1'b0;
      for (int p = 0; p < 2; p++) begin
        run_length[p] <= '0;
        best_length[p] <= '0;
        best_start[p] <= '0;
        early_edge[p] <= 5'd16;
        late_edge[p] <= 5'd0;
      end
    end else if (active) begin
      case (step)
        SETUP: step <= WAIT;

        WAIT: begin
          if (dwell_done && slot != 4'd15) begin
            // Only a run with hits on both sides is an eye. A clean band
            // beyond an eye's outer rail reaches slot 0 or slot 14, so runs
            // that touch either end are never taken.
            for (int p = 0; p < 2; p++) begin
              last_hits[p] <= slot_hits[p];
              if (clean[p]) begin
                run_length[p] <= run_length[p] + 4'd1;
                if (run_length[p] == '0) begin
                  run_from_bottom[p] <= slot == '0;
                  run_below[p] <= last_hits[p];
                end
              end else begin
                run_length[p] <= '0;
                if (run_length[p] > best_length[p] && !run_from_bottom[p]) begin
                  best_length[p] <= run_length[p];
                  best_start[p] <= slot - run_length[p];
                  best_below[p] <= run_below[p];
                  best_above[p] <= slot_hits[p];
                end
              end
            end
            slot <= slot + 4'd1;
            step <= (slot == 4'd14) ? MASKS : SETUP;
          end else if (dwell_done) begin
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

        MASKS: begin
          if (best_length[0] == '0 || best_length[1] == '0) begin
            early_edge[0] <= 5'd16;
            early_edge[1] <= 5'd16;
            step <= AREA;
          end else begin
            estimate_h1 <= h1_code;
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

        EDGE: step <= WAIT;

        AREA: begin
          scored_area <= code_area;
          step <= SCORE;
        end

        SCORE: begin
          // this CTLE code's score, then the next code or the end of a pass
          if (confirm ? scored_area >= min_area && scored_area != '0 : scored_area > best_area) begin
            best_area <= scored_area;
            best_ctle <= ctle;
            best_h1 <= estimate_h1;
            best_vh <= mask_high[1];
            best_vl <= mask_low[1];
            best_early <= early_edge[1][3:0];
            best_late <= late_edge[1][3:0] - 4'd1;
          end
          if (!confirm)
            code_scores[ctle] <= scored_area;
          plateau_low <= (!confirm && scored_area > best_area) ? ctle : best_ctle;
          plateau_high <= (!confirm && scored_area > best_area) ? ctle : best_ctle;
          slot <= '0;
          edge_index <= '0;
          edge_low <= '0;
          edge_high <= 5'd16;
          for (int p = 0; p < 2; p++) begin
            run_length[p] <= '0;
            best_length[p] <= '0;
            best_start[p] <= '0;
            early_edge[p] <= 5'd16;
            late_edge[p] <= 5'd0;
          end
          // a repeated code ends the pass, whatever its number
          if (confirm)
            step <= DECIDE;
          else if (ctle == 4'd15)
            step <= PLATEAU;
          else
            step <= SETUP;
        end

        PLATEAU: begin
          // one code a clock, down from the best and then up
          if (grow_low)
            plateau_low <= plateau_low - 4'd1;
          else if (grow_high)
            plateau_high <= plateau_high + 4'd1;
          else
            step <= DECIDE;
        end

        DECIDE: begin
          step <= SETUP;
          if (passed && !confirm && plateau_middle != best_ctle) begin
            // Run the middle of the plateau again and train on it if it
            // still reaches the minimum, else on the best code.
            confirm <= 1'b1;
          end else if (passed) begin
            confirm <= 1'b0;
          end else begin
            // nothing reached the minimum, so another pass until the time-out
            best_area <= '0;
            confirm <= 1'b0;
          end
        end

        default: step <= SETUP;
      endcase
    end
  end

endmodule
