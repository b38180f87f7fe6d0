// PRBS7 and PRBS31 checker with a self-synchronising seed. While searching,
// each bit is predicted from the received bits themselves; two clean words in
// a row load the local generator from the line and the checker locks. Locked,
// it compares against the free-running generator and counts every bit that
// differs, and four words in a row with more than 16 errors drop the lock.
module prbs_check (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        long_order,
  input  logic        clear,
  input  logic [63:0] data,
  output logic        locked,
  output logic [31:0] errors,
  output logic [31:0] words
);

  localparam int LOCK_WORDS = 2;
  localparam int LOSS_WORDS = 4;
  localparam int BAD_WORD_ERRORS = 16;

  logic [30:0] past;
  logic [94:0] received;
  logic [63:0] predicted;
  logic [63:0] expected;
  logic seek_clean;
  logic [1:0] clean_words;
  logic [2:0] bad_words;
  logic load;

  // compare, count and add run one clock apart
  logic [63:0] mismatch;
  logic compared;
  logic [6:0] mismatch_count;
  logic counted;

  function automatic logic [6:0] popcount(input logic [63:0] value);
    logic [2:0] fours [16];
    logic [3:0] eights [8];
    logic [4:0] sixteens [4];
    logic [5:0] halves [2];
    for (int q = 0; q < 16; q++)
      fours[q] = 3'(value[4*q]) + 3'(value[4*q+1]) + 3'(value[4*q+2]) + 3'(value[4*q+3]);
    for (int q = 0; q < 8; q++)
      eights[q] = 4'(fours[2*q]) + 4'(fours[2*q+1]);
    for (int q = 0; q < 4; q++)
      sixteens[q] = 5'(eights[2*q]) + 5'(eights[2*q+1]);
    for (int q = 0; q < 2; q++)
      halves[q] = 6'(sixteens[2*q]) + 6'(sixteens[2*q+1]);
    return 7'(halves[0]) + 7'(halves[1]);
  endfunction

  // self-synchronising prediction from the line
  assign received = {data, past};
  always_comb begin
    for (int i = 0; i < 64; i++)
      predicted[i] = long_order ? (received[i] ^ received[i+3]) : (received[i+24] ^ received[i+25]);
  end
  assign seek_clean = (data ^ predicted) == '0 && data != '0;

  prbs_gen local_gen (
    .clk(clk),
    .rst_n(rst_n),
    .enable(locked),
    .long_order(long_order),
    .load(load),
    .seed(data),
    .bits(expected)
  );

  // an all-zero line predicts itself, so it never counts as clean
  assign load = enable && !locked && seek_clean && (clean_words == 2'(LOCK_WORDS - 1));

  accumulator #(.VALUE_BITS(1)) word_count (
    .clk(clk),
    .rst_n(rst_n),
    .load(clear),
    .add(compared),
    .value(!clear),
    .total(words)
  );

  accumulator #(.VALUE_BITS(7)) error_count (
    .clk(clk),
    .rst_n(rst_n),
    .load(clear),
    .add(counted),
    .value(clear ? 7'd0 : mismatch_count),
    .total(errors)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      past <= '0;
      locked <= 1'b0;
      clean_words <= '0;
      bad_words <= '0;
      mismatch <= '0;
      compared <= 1'b0;
      mismatch_count <= '0;
      counted <= 1'b0;
    end else begin
      past <= data[63:33];
      mismatch <= data ^ expected;
      compared <= enable && locked;
      mismatch_count <= popcount(mismatch);
      counted <= compared;

      if (!enable) begin
        locked <= 1'b0;
        clean_words <= '0;
        bad_words <= '0;
      end else if (!locked) begin
        if (seek_clean)
          clean_words <= (clean_words == 2'(LOCK_WORDS - 1)) ? '0 : clean_words + 2'd1;
        else
          clean_words <= '0;
        if (load) begin
          locked <= 1'b1;
          bad_words <= '0;
        end
      end else if (counted) begin
        if (mismatch_count > 7'(BAD_WORD_ERRORS)) begin
          if (bad_words == 3'(LOSS_WORDS - 1))
            locked <= 1'b0;
          bad_words <= bad_words + 3'd1;
        end else begin
          bad_words <= '0;
        end
      end
    end
  end

endmodule
