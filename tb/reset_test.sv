// =============================================================================
// reset_test.sv  Unknown outputs after reset
// =============================================================================
`timescale 1ps/1ps

module reset_test;

  localparam real REF_PERIOD = 4000.0;
  localparam real FB_PERIOD  = 3950.0;

  logic       ref_clk   = 1'b0;
  logic       rst_n;
  logic       fb        = 1'b0;
  logic       fb_stop   = 1'b0;
  logic       win       = 1'b0;
  logic [3:0] order     = 4'd0;
  logic       reg_wr    = 1'b0;
  logic [1:0] reg_addr  = 2'd0;
  logic [7:0] reg_wdata = 8'd0;

  int unknowns = 0;

  // ---------------------------------------------------------------------------
  // Two copies: fb running and fb held low
  // ---------------------------------------------------------------------------
  logic [7:0] rdata_run,  rdata_stop;
  logic [2:0] band_run,   band_stop;
  logic [1:0] sel_run,    sel_stop;
  logic [5:0] flags_run,  flags_stop;

  pll_ctrl dut_run (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .fb            (fb),
    .win           (win),
    .order         (order),
    .reg_wr        (reg_wr),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (rdata_run),
    .band          (band_run),
    .sel           (sel_run),
    .hold          (flags_run[0]),
    .go            (flags_run[1]),
    .locked        (flags_run[2]),
    .search_failed (flags_run[3]),
    .order_failed  (flags_run[4]),
    .lol           (flags_run[5])
  );

  pll_ctrl dut_stop (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .fb            (fb_stop),
    .win           (win),
    .order         (order),
    .reg_wr        (reg_wr),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (rdata_stop),
    .band          (band_stop),
    .sel           (sel_stop),
    .hold          (flags_stop[0]),
    .go            (flags_stop[1]),
    .locked        (flags_stop[2]),
    .search_failed (flags_stop[3]),
    .order_failed  (flags_stop[4]),
    .lol           (flags_stop[5])
  );

  // ---------------------------------------------------------------------------
  // Clocks
  // ---------------------------------------------------------------------------
  always #(REF_PERIOD / 2) ref_clk = ~ref_clk;

  initial begin
    #1300;
    forever #(FB_PERIOD / 2) fb = ~fb;
  end

  // ---------------------------------------------------------------------------
  // Count unknown bits
  // ---------------------------------------------------------------------------
  function automatic int unknown_bits(input logic [15:0] value);
    int n = 0;
    for (int i = 0; i < 16; i++)
      if ($isunknown(value[i])) n++;
    return n;
  endfunction

  // Reset falls after time 0 so that flops with no clock still see the edge
  initial begin
    #1 rst_n = 1'b0;
    repeat (5) @(posedge ref_clk);
    #(REF_PERIOD / 4) rst_n = 1'b1;
    @(posedge ref_clk);
    #(REF_PERIOD / 4);

    unknowns += unknown_bits({5'd0, band_run,  sel_run,  flags_run});
    unknowns += unknown_bits({5'd0, band_stop, sel_stop, flags_stop});

    for (int a = 0; a < 4; a++) begin
      reg_addr = a[1:0];
      #1;
      unknowns += unknown_bits({8'd0, rdata_run});
      unknowns += unknown_bits({8'd0, rdata_stop});
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
