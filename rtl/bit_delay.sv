// Delays a parallel bit stream by 0 to WIDTH-1 bit times, registered
module bit_delay #(
  parameter int WIDTH = 64,
  parameter int SHIFT_BITS = 6
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic [WIDTH-1:0]      din,
  input  logic [SHIFT_BITS-1:0] delay,
  output logic [WIDTH-1:0]      dout
);

  logic [WIDTH-1:0] previous;
  logic [2*WIDTH-1:0] window;
  logic [2*WIDTH-1:0] shifted;
  logic [SHIFT_BITS:0] shift;

  // bit 0 is the oldest bit of a word, so the older word sits below
  assign window = {din, previous};
  assign shifted = window >> shift;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      previous <= '0;
      dout <= '0;
      shift <= (SHIFT_BITS + 1)'(WIDTH);
    end else begin
      previous <= din;
      dout <= shifted[WIDTH-1:0];
      shift <= (SHIFT_BITS + 1)'(WIDTH) - {1'b0, delay};
    end
  end

endmodule
