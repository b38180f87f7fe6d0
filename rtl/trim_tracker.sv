// Trim search on one ones count. The sweep visits codes 0 to 31 in order;
// the trim is the midpoint between the first code where the count leaves its
// starting side of 50% and the last code before it reaches the far side.
// Both directions of the trim are tracked, and the two end codes pick one.
module trim_tracker (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        update,
  input  logic [4:0]  code,
  input  logic [31:0] count,
  input  logic [4:0]  length_log2,
  output logic [4:0]  trim,
  output logic        found
);

  logic [31:0] eighth;
  logic [31:0] low_bound;
  logic [31:0] high_bound;
  logic below;
  logic above;
  logic below_first;
  logic above_first;
  logic below_last;
  logic above_last;
  logic rising_seen;
  logic falling_seen;
  logic [4:0] rising_first;
  logic [4:0] rising_last;
  logic [4:0] falling_first;
  logic [4:0] falling_last;
  logic [5:0] rising_sum;
  logic [5:0] falling_sum;

  // band of 3/8 to 5/8 of the samples around 50%, and the count's side of it, a clock behind
  assign eighth = 32'd1 << (length_log2 - 5'd3);
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low_bound <= '0;
      high_bound <= '0;
      below <= 1'b0;
      above <= 1'b0;
    end else begin
      low_bound <= {eighth[30:0], 1'b0} + eighth;
      high_bound <= {eighth[29:0], 2'b0} + eighth;
      below <= count < low_bound;
      above <= count > high_bound;
    end
  end

  assign rising_sum = {1'b0, rising_first} + {1'b0, rising_last} + 6'd1;
  assign falling_sum = {1'b0, falling_first} + {1'b0, falling_last} + 6'd1;

  always_comb begin
    if (below_first && above_last && rising_seen) begin
      trim = rising_sum[5:1];
      found = 1'b1;
    end else if (above_first && below_last && falling_seen) begin
      trim = falling_sum[5:1];
      found = 1'b1;
    end else begin
      trim = 5'd16;
      found = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      below_first <= 1'b0;
      above_first <= 1'b0;
      below_last <= 1'b0;
      above_last <= 1'b0;
      rising_seen <= 1'b0;
      falling_seen <= 1'b0;
      rising_first <= '0;
      rising_last <= '0;
      falling_first <= '0;
      falling_last <= '0;
    end else if (clear) begin
      below_first <= 1'b0;
      above_first <= 1'b0;
      below_last <= 1'b0;
      above_last <= 1'b0;
      rising_seen <= 1'b0;
      falling_seen <= 1'b0;
      rising_first <= '0;
      rising_last <= '0;
      falling_first <= '0;
      falling_last <= '0;
    end else if (update) begin
      if (code == 5'd0) begin
        below_first <= below;
        above_first <= above;
      end
      if (code == 5'd31) begin
        below_last <= below;
        above_last <= above;
      end

      // count rising with the code
      if (!below && !rising_seen) begin
        rising_first <= code;
        rising_seen <= 1'b1;
      end
      if (!above)
        rising_last <= code;

      // count falling with the code
      if (!above && !falling_seen) begin
        falling_first <= code;
        falling_seen <= 1'b1;
      end
      if (!below)
        falling_last <= code;
    end
  end

endmodule
