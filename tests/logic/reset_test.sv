// Icarus reset test, every output of rx_logic must be known from reset onwards
`timescale 1ns/1ps
module reset_test;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [63:0] data_in = '0;
  logic [31:0] err_in = '0;
  logic [7:0] reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic reg_we = 1'b0;

  logic [127:0] word;
  logic word_valid;
  logic [3:0] ctle, h1, vh, vl, pi_early, pi_late;
  logic [39:0] trim;
  logic cal, calvh, calvl, dfe_open, dfe_pick, err_late;
  logic [31:0] reg_rdata;
  logic [3:0] state;
  logic timeout, cal_fail, prbs_lock;

  logic [255:0] outputs;
  logic [255:0] unknown_seen = '0;
  integer unknowns;
  integer samples = 0;
  integer seed = 20261220;

  rx_logic dut (
    .clk(clk), .rst_n(rst_n), .data_in(data_in), .err_in(err_in),
    .word(word), .word_valid(word_valid),
    .ctle(ctle), .h1(h1), .vh(vh), .vl(vl), .pi_early(pi_early), .pi_late(pi_late),
    .trim(trim), .cal(cal), .calvh(calvh), .calvl(calvl),
    .dfe_open(dfe_open), .dfe_pick(dfe_pick), .err_late(err_late),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .state(state), .timeout(timeout), .cal_fail(cal_fail), .prbs_lock(prbs_lock)
  );

  assign outputs = {word, word_valid, ctle, h1, vh, vl, pi_early, pi_late, trim,
                    cal, calvh, calvl, dfe_open, dfe_pick, err_late, reg_rdata,
                    state, timeout, cal_fail, prbs_lock};

  always #2 clk = !clk;

  // inputs change away from the clock edges, with known values
  always @(negedge clk) begin
    data_in <= {$random(seed), $random(seed)};
    err_in <= $random(seed);
  end

  // sample every output bit from the first clock after reset is asserted
  task automatic sample;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_seen[i] = 1'b1;
    samples = samples + 1;
  endtask

  initial begin
    // power-up with the reset asserted between clock edges
    #3.1 rst_n = 1'b0;
    #0.5 sample();
    repeat (6) @(posedge clk) #1 sample();
    #0.7 rst_n = 1'b1;

    // every register address, then training on random inputs
    for (int address = 0; address < 256; address++) begin
      @(negedge clk) reg_addr = address[7:0];
      @(posedge clk) #1 sample();
    end
    repeat (2000) @(posedge clk) #1 sample();

    unknowns = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (unknown_seen[i])
        unknowns = unknowns + 1;
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    if (unknowns != 0)
      $display("unknown output bits: %b", unknown_seen);
    $finish;
  end

endmodule
