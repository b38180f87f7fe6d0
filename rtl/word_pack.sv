// RTL 1:2, two 64-bit words at 250 MHz into one 128-bit word at 125 MHz
module word_pack (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [63:0]  din,
  output logic [127:0] word,
  output logic         word_valid
);

  logic second;
  logic [63:0] held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      second <= 1'b0;
      held <= '0;
      word <= '0;
      word_valid <= 1'b0;
    end else begin
      second <= !second;
      word_valid <= second;
      if (second)
        word <= {din, held};
      else
        held <= din;
    end
  end

endmodule
