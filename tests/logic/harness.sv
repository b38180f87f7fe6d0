// Closed-loop harness around rx_logic, with a seeded line and error source
// whose probabilities the cocotb plant sets once per code change
module harness (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [63:0] seed,
  input  logic        seed_load,
  input  logic [1:0]  source,
  input  logic [31:0] p_dep,
  input  logic [31:0] p_dem,
  input  logic [31:0] p_dop,
  input  logic [31:0] p_dom,
  input  logic [31:0] p_err_cal,
  input  logic [31:0] p_mask0,
  input  logic [31:0] p_mask1,
  input  logic [31:0] p_flip,
  input  logic [63:0] burst_at,
  input  logic [15:0] burst_length,

  input  logic [7:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_we,
  output logic [31:0] reg_rdata,

  output logic [127:0] word,
  output logic         word_valid,
  output logic [69:0]  controls,
  output logic [3:0]   state,
  output logic         timeout,
  output logic         cal_fail,
  output logic         prbs_lock,
  output logic [63:0]  bits_sent,
  output logic [63:0]  sent_word
);

  localparam logic [1:0] RANDOM = 2'd0;
  localparam logic [1:0] PRBS7 = 2'd1;

  logic [63:0] data_in;
  logic [31:0] err_in;
  logic [3:0] ctle, h1, vh, vl, pi_early, pi_late;
  logic [39:0] trim;
  logic cal, calvh, calvl, dfe_open, dfe_pick, err_late;

  logic [63:0] state_rng;
  logic [30:0] line_lfsr;
  logic last_true;
  logic last_out;

  rx_logic slice_logic (
    .clk(clk),
    .rst_n(rst_n),
    .data_in(data_in),
    .err_in(err_in),
    .word(word),
    .word_valid(word_valid),
    .ctle(ctle),
    .h1(h1),
    .vh(vh),
    .vl(vl),
    .pi_early(pi_early),
    .pi_late(pi_late),
    .trim(trim),
    .cal(cal),
    .calvh(calvh),
    .calvl(calvl),
    .dfe_open(dfe_open),
    .dfe_pick(dfe_pick),
    .err_late(err_late),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_we(reg_we),
    .reg_rdata(reg_rdata),
    .state(state),
    .timeout(timeout),
    .cal_fail(cal_fail),
    .prbs_lock(prbs_lock)
  );

  assign controls = {ctle, h1, vh, vl, pi_early, pi_late, trim,
                     cal, calvh, calvl, dfe_open, dfe_pick, err_late};

  function automatic logic [63:0] xorshift(input logic [63:0] x);
    logic [63:0] y;
    y = x ^ (x << 13);
    y = y ^ (y >> 7);
    y = y ^ (y << 17);
    return y;
  endfunction

  always_ff @(posedge clk) begin
    logic [63:0] rng;
    logic [30:0] lfsr;
    logic [63:0] data_word;
    logic [31:0] err_word;
    logic [63:0] true_word;
    logic true_bit;
    logic out_bit;
    logic previous_true;
    logic previous_out;
    logic [31:0] p_one;
    logic [63:0] position;

    if (seed_load) begin
      state_rng <= (seed == 64'd0) ? 64'd1 : seed;
      line_lfsr <= '1;
      last_true <= 1'b0;
      last_out <= 1'b0;
      bits_sent <= '0;
      data_in <= '0;
      err_in <= '0;
      sent_word <= '0;
    end else begin
      rng = state_rng;
      lfsr = line_lfsr;
      previous_true = last_true;
      previous_out = last_out;
      err_word = '0;
      for (int i = 0; i < 64; i++) begin
        // far-end bit
        if (source == RANDOM) begin
          rng = xorshift(rng);
          true_bit = rng[63];
        end else if (source == PRBS7) begin
          true_bit = lfsr[6] ^ lfsr[5];
          lfsr = {lfsr[29:0], true_bit};
        end else begin
          true_bit = lfsr[30] ^ lfsr[27];
          lfsr = {lfsr[29:0], true_bit};
        end

        // decided bit: comparators alone with the input shorted, else the line with errors
        rng = xorshift(rng);
        if (cal) begin
          if (i % 2 == 0)
            p_one = (dfe_open ? dfe_pick : !previous_out) ? p_dem : p_dep;
          else
            p_one = (dfe_open ? dfe_pick : !previous_out) ? p_dom : p_dop;
          out_bit = rng[63:32] < p_one;
        end else begin
          position = bits_sent + 64'(i);
          out_bit = true_bit ^ (rng[63:32] < p_flip)
                    ^ (position >= burst_at && position < burst_at + {48'b0, burst_length});
        end

        // mask hit of an even bit, conditioned on the bit sent before it
        if (i % 2 == 0) begin
          rng = xorshift(rng);
          if (cal)
            err_word[i/2] = rng[63:32] < p_err_cal;
          else
            err_word[i/2] = rng[63:32] < (previous_true ? p_mask1 : p_mask0);
        end

        data_word[i] = out_bit;
        true_word[i] = true_bit;
        previous_true = true_bit;
        previous_out = out_bit;
      end
      state_rng <= rng;
      line_lfsr <= lfsr;
      last_true <= previous_true;
      last_out <= previous_out;
      data_in <= data_word;
      err_in <= err_word;
      sent_word <= true_word;
      bits_sent <= bits_sent + 64'd64;
    end
  end

endmodule
