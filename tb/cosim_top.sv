// =============================================================================
// cosim_top.sv  Logic inside the loop model, with its bench drivers
// =============================================================================
`timescale 1ps/1ps

module cosim_top #(
  parameter longint RESET_PS       = 2000,
  parameter int     RATIO          = 1,
  parameter int     OVERRIDE_BAND  = -1,
  parameter int     WRONG_RELEASES = 0,
  parameter longint CHANGE_PS      = 0,
  parameter int     CHANGE_RATIO   = 2
) (
  input  logic [2:0]  in,
  output logic [10:0] out
);

  localparam logic [3:0] ORDER_OK    = 4'b0001;
  localparam logic [3:0] ORDER_WRONG = 4'b0100;

  logic       ref_clk, fb, win;
  logic       rst_n;
  logic [3:0] order;
  logic       reg_wr;
  logic [1:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;
  logic [2:0] band;
  logic [1:0] sel;
  logic       hold, go, locked, search_failed, order_failed, lol;

  assign {ref_clk, fb, win} = in;
  assign out = {band, sel[1], sel[0], hold, go, locked, search_failed, order_failed, lol};

  pll_ctrl dut (
    .ref_clk, .rst_n, .fb, .win, .order,
    .reg_wr, .reg_addr, .reg_wdata, .reg_rdata,
    .band, .sel, .hold, .go, .locked, .search_failed, .order_failed, .lol
  );

  // ---------------------------------------------------------------------------
  // Power-on reset
  // ---------------------------------------------------------------------------
  initial begin
    rst_n = 1'b0;
    #(RESET_PS) rst_n = 1'b1;
    $display("PHORX_RESET %0t", $realtime);
  end

  // ---------------------------------------------------------------------------
  // Ring order samplers
  // ---------------------------------------------------------------------------
  // Stand-in for the transistor release block: the code settles 2 ns after go
  // rises, and the first WRONG_RELEASES releases land in a wrong ring state.
  int releases = 0;
  always @(posedge go) releases <= releases + 1;
  always @(go, releases) begin
    if (!go)
      order = 4'b0000;
    else
      order <= #2000 (releases <= WRONG_RELEASES) ? ORDER_WRONG : ORDER_OK;
  end

  // ---------------------------------------------------------------------------
  // Register writes
  // ---------------------------------------------------------------------------
  task automatic write_register(input logic [1:0] address, input logic [7:0] data);
    @(negedge ref_clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_wr    = 1'b1;
    @(negedge ref_clk);
    reg_wr    = 1'b0;
    $display("PHORX_WRITE %0t %0d %0d", $realtime, address, data);
  endtask

  function automatic logic [7:0] control(input int ratio, input int override_band);
    return {2'b00, override_band >= 0 ? override_band[2:0] : 3'd3, override_band >= 0, ratio[1:0]};
  endfunction

  initial begin
    reg_wr    = 1'b0;
    reg_addr  = 2'd0;
    reg_wdata = 8'd0;
    wait (rst_n);
    write_register(2'd0, control(RATIO, OVERRIDE_BAND));
    if (CHANGE_PS > 0) begin
      #(CHANGE_PS - $realtime);
      write_register(2'd0, control(CHANGE_RATIO, OVERRIDE_BAND));
    end
  end

  // ---------------------------------------------------------------------------
  // Observations for the bench
  // ---------------------------------------------------------------------------
  always @(posedge ref_clk)
    if (dut.u_search.meas_valid)
      $display("PHORX_COUNT %0t %0d %0d %0d", $realtime, dut.u_search.meas_band, dut.u_search.meas_count,
               dut.u_search.meas_long);

  // Outputs are reported from the release of reset on, where every one must
  // be known (the bench fails a line with an unknown value).
  always @(posedge fb)
    if (rst_n)
      $display("PHORX_FB %0t %0d %0d %0d", $realtime, band, sel, hold);

  always @(rst_n, band, sel, hold, go, locked, search_failed, order_failed, lol)
    if (rst_n)
      $display("PHORX_STATE %0t band %0d sel %0d hold %0d go %0d locked %0d failed %0d badorder %0d lol %0d",
             $realtime, band, sel, hold, go, locked, search_failed, order_failed, lol);

endmodule
