// Dwell counter. After a start it waits out the settling time of the codes
// just set, then counts over 2^length_log2 monitored samples (32 a clock):
// mask hits and samples split by the previous data bit, and the ones of the
// even and odd data lanes for calibration. A few drain clocks then finish the
// sums and test each conditioned eye against MER 1e-3 before done.
module dwell (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        abort,
  input  logic [7:0]  settle,
  input  logic [4:0]  length_log2,
  input  logic [31:0] err,
  input  logic [31:0] previous,
  input  logic [63:0] data,
  output logic        done,
  output logic [31:0] mask0,
  output logic [31:0] mask1,
  output logic [31:0] samples0,
  output logic [31:0] samples1,
  output logic [31:0] ones_even,
  output logic [31:0] ones_odd,
  output logic [31:0] hits,
  output logic        clean0,
  output logic        clean1
);

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] SETTLE = 2'd1;
  localparam logic [1:0] COUNT = 2'd2;
  localparam logic [1:0] DRAIN = 2'd3;

  logic [1:0] phase;
  logic [24:0] clocks;
  logic [24:0] last_clock;
  logic [31:0] even_bits;
  logic [31:0] odd_bits;
  logic load;
  logic add;

  // popcounts of one clock, registered ahead of the sums
  logic [5:0] hits0_now;
  logic [5:0] hits1_now;
  logic [5:0] samples0_now;
  logic [5:0] samples1_now;
  logic [5:0] even_now;
  logic [5:0] odd_now;
  logic [5:0] hits_now;

  // MER test, hits x 1000 against samples, over three drain clocks. A search
  // dwell holds at most 2^20 samples, so 2048 hits or more never pass and the
  // products fit 21 bits.
  logic [20:0] partial0;
  logic [20:0] partial1;
  logic [20:0] scaled0;
  logic [20:0] scaled1;
  logic few0;
  logic few1;

  function automatic logic [5:0] popcount(input logic [31:0] value);
    logic [2:0] fours [8];
    logic [3:0] eights [4];
    logic [4:0] sixteens [2];
    for (int q = 0; q < 8; q++)
      fours[q] = 3'(value[4*q]) + 3'(value[4*q+1]) + 3'(value[4*q+2]) + 3'(value[4*q+3]);
    for (int q = 0; q < 4; q++)
      eights[q] = 4'(fours[2*q]) + 4'(fours[2*q+1]);
    for (int q = 0; q < 2; q++)
      sixteens[q] = 5'(eights[2*q]) + 5'(eights[2*q+1]);
    return 6'(sixteens[0]) + 6'(sixteens[1]);
  endfunction

  always_comb begin
    for (int i = 0; i < 32; i++) begin
      even_bits[i] = data[2*i];
      odd_bits[i] = data[2*i+1];
    end
  end

  // 2^length_log2 samples at 32 a clock
  assign load = phase == SETTLE && clocks[7:0] >= settle;
  assign add = phase == COUNT && clocks != last_clock;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_clock <= '0;
      hits0_now <= '0;
      hits1_now <= '0;
      samples0_now <= '0;
      samples1_now <= '0;
      even_now <= '0;
      odd_now <= '0;
      hits_now <= '0;
    end else begin
      last_clock <= 25'h1FF_FFFF >> (5'd30 - length_log2);
      hits0_now <= popcount(err & ~previous);
      hits1_now <= popcount(err & previous);
      samples0_now <= popcount(~previous);
      samples1_now <= popcount(previous);
      even_now <= popcount(even_bits);
      odd_now <= popcount(odd_bits);
      hits_now <= popcount(err);
    end
  end

  accumulator hits0_sum (.clk(clk), .rst_n(rst_n), .load(load), .add(add), .value(hits0_now), .total(mask0));
  accumulator hits1_sum (.clk(clk), .rst_n(rst_n), .load(load), .add(add), .value(hits1_now), .total(mask1));
  accumulator samples0_sum (.clk(clk), .rst_n(rst_n), .load(load), .add(add), .value(samples0_now), .total(samples0));
  accumulator samples1_sum (.clk(clk), .rst_n(rst_n), .load(load), .add(add), .value(samples1_now), .total(samples1));
  accumulator even_sum (.clk(clk), .rst_n(rst_n), .load(load), .add(add), .value(even_now), .total(ones_even));
  accumulator odd_sum (.clk(clk), .rst_n(rst_n), .load(load), .add(add), .value(odd_now), .total(ones_odd));
  accumulator hits_sum (.clk(clk), .rst_n(rst_n), .load(load), .add(add), .value(hits_now), .total(hits));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      clocks <= '0;
      done <= 1'b0;
      few0 <= 1'b0;
      few1 <= 1'b0;
      partial0 <= '0;
      partial1 <= '0;
      scaled0 <= '0;
      scaled1 <= '0;
      clean0 <= 1'b0;
      clean1 <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)
        IDLE: begin
          if (start) begin
            phase <= SETTLE;
            clocks <= '0;
          end
        end
        SETTLE: begin
          if (load) begin
            phase <= COUNT;
            clocks <= '0;
          end else begin
            clocks <= clocks + 25'd1;
          end
        end
        COUNT: begin
          clocks <= clocks + 25'd1;
          if (clocks == last_clock) begin
            phase <= DRAIN;
            clocks <= '0;
          end
        end
        default: begin
          // hits x (1024 - 32 + 8), one adder a clock, then the compare
          clocks <= clocks + 25'd1;
          few0 <= mask0[31:11] == '0 && samples0[31:21] == '0 && samples0[20:10] != '0;
          few1 <= mask1[31:11] == '0 && samples1[31:21] == '0 && samples1[20:10] != '0;
          partial0 <= {mask0[10:0], 10'b0} - {5'b0, mask0[10:0], 5'b0};
          partial1 <= {mask1[10:0], 10'b0} - {5'b0, mask1[10:0], 5'b0};
          scaled0 <= partial0 + {7'b0, mask0[10:0], 3'b0};
          scaled1 <= partial1 + {7'b0, mask1[10:0], 3'b0};
          clean0 <= few0 && scaled0 <= samples0[20:0];
          clean1 <= few1 && scaled1 <= samples1[20:0];
          if (clocks[1:0] == 2'd3) begin
            phase <= IDLE;
            done <= 1'b1;
          end
        end
      endcase
      if (abort)
        phase <= IDLE;
    end
  end

endmodule
