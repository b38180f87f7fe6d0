// Counter that adds a small value each clock. The upper bits take the carry
// of the lower byte one clock later, so the total is exact one clock after
// the last add. It stops just short of wrapping.
module accumulator #(
  parameter int VALUE_BITS = 6
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  load,
  input  logic                  add,
  input  logic [VALUE_BITS-1:0] value,
  output logic [31:0]           total
);

  logic [7:0] low;
  logic [23:0] high;
  logic carry;
  logic [8:0] low_sum;
  logic full;

  assign low_sum = {1'b0, low} + 9'(value);
  assign total = {high, low};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      low <= '0;
      high <= '0;
      carry <= 1'b0;
      full <= 1'b0;
    end else if (load) begin
      low <= 8'(value);
      high <= '0;
      carry <= 1'b0;
      full <= 1'b0;
    end else begin
      // a few carries can still be on their way when the flag sets
      full <= high[23:2] == '1;
      if (add && !full)
        {carry, low} <= low_sum;
      else
        carry <= 1'b0;
      if (carry)
        high <= high + 24'd1;
    end
  end

endmodule
