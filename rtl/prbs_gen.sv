// PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1), 64 bits a clock
module prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        long_order,
  input  logic        load,
  input  logic [63:0] seed,
  output logic [63:0] bits
);

  // first 64 bits of each sequence after a register of all ones
  localparam logic [63:0] START7 = 64'h70BE_5734_4F14_3040;
  localparam logic [63:0] START31 = 64'h3F00_0000_7000_0000;

  logic [63:0] history;
  logic last_order;

  // The 8th power of x^7 + x^6 + 1 and the square of x^31 + x^28 + 1 reach
  // back 48 to 62 bits, so each new bit is at most two XORs from the register.
  function automatic logic [63:0] next_block(input logic [63:0] past, input logic long);
    logic [127:0] chain;
    chain = {64'b0, past};
    for (int i = 64; i < 128; i++)
      chain[i] = long ? (chain[i-62] ^ chain[i-56]) : (chain[i-56] ^ chain[i-48]);
    return chain[127:64];
  endfunction

  assign bits = next_block(history, long_order);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= START31;
      last_order <= 1'b1;
    end else begin
      last_order <= long_order;
      if (load)
        history <= seed;
      else if (long_order != last_order)
        history <= long_order ? START31 : START7;
      else if (enable)
        history <= bits;
    end
  end

endmodule
