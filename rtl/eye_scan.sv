// Eye scan for software. It steps the thin slots of every early and then
// every late phase, one dwell a point, and holds each point's counts until
// software asks for the next. The codes in use when the scan began are kept
// and handed back when it ends or times out.
module eye_scan (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        active,
  input  logic        abort,
  input  logic        scan_next,
  input  logic        time_up,
  input  logic        dwell_done,

  input  logic [3:0]  vh,
  input  logic [3:0]  vl,
  input  logic [3:0]  pi_early,
  input  logic [3:0]  pi_late,
  input  logic        err_late,

  output logic        dwell_request,
  output logic        mask_load,
  output logic [3:0]  mask_vh,
  output logic [3:0]  mask_vl,
  output logic        phase_load,
  output logic        phase_late,
  output logic [3:0]  phase_code,
  output logic        timer_clear,
  output logic        finished,
  output logic        timed_out,

  output logic [3:0]  saved_vh,
  output logic [3:0]  saved_vl,
  output logic [3:0]  saved_early,
  output logic [3:0]  saved_late,
  output logic        saved_err_late,

  output logic        scan_ready,
  output logic [4:0]  scan_phase,
  output logic [3:0]  scan_slot
);

  localparam logic [1:0] SETUP = 2'd0;
  localparam logic [1:0] WAIT = 2'd1;
  localparam logic [1:0] HOLD = 2'd2;

  logic [1:0] step;
  logic last_point;

  assign last_point = scan_slot == 4'd14 && scan_phase == 5'd31;

  // requests to the code registers and the sequencer
  assign dwell_request = active && step == SETUP;
  assign mask_load = dwell_request;
  assign mask_vh = scan_slot + 4'd1;
  assign mask_vl = scan_slot;
  assign phase_load = dwell_request;
  assign phase_late = scan_phase[4];
  assign phase_code = scan_phase[3:0];
  assign timer_clear = active && step == WAIT && dwell_done;
  assign finished = active && step == HOLD && scan_next && last_point;
  assign timed_out = active && step == HOLD && !scan_next && time_up;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= SETUP;
      scan_ready <= 1'b0;
      scan_phase <= '0;
      scan_slot <= '0;
      saved_vh <= 4'd15;
      saved_vl <= 4'd0;
      saved_early <= 4'd15;
      saved_late <= 4'd0;
      saved_err_late <= 1'b0;
    end else if (abort) begin
      scan_ready <= 1'b0;
    end else if (restart) begin
      step <= SETUP;
      scan_phase <= '0;
      scan_slot <= '0;
      saved_vh <= vh;
      saved_vl <= vl;
      saved_early <= pi_early;
      saved_late <= pi_late;
      saved_err_late <= err_late;
    end else if (active) begin
      case (step)
        SETUP: step <= WAIT;

        WAIT: begin
          if (dwell_done) begin
            scan_ready <= 1'b1;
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
            end
          end else if (time_up) begin
            scan_ready <= 1'b0;
            step <= SETUP;
          end
        end
      endcase
    end
  end

endmodule
