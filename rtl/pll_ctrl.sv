// =============================================================================
// pll_ctrl.sv  Integer-N PLL control top
// =============================================================================
`timescale 1ps/1ps

module pll_ctrl #(
  parameter int BIAS_CYCLES    = 40,   // hold preset and bias start
  parameter int RELEASE_CYCLES = 8,    // go high until the order code is read
  parameter int RETRY_GAP      = 4,    // go low between releases
  parameter int MAX_RETRIES    = 4,
  parameter int SETTLE_CYCLES  = 4,    // after each band change, before a count
  parameter int STEP_CYCLES    = 32,   // binary search count window
  parameter int FINAL_CYCLES   = 64,   // final count window
  parameter int REACH_COUNTS   = 8,    // edge band reach less drift, counts in FINAL_CYCLES
  parameter int LOCK_WINDOW    = 32,
  parameter int LOCK_WINDOWS   = 4,
  parameter int WIN_CYCLES     = 32,
  parameter int LOCK_TIMEOUT   = 512,
  parameter int PRESET_CYCLES  = 24,
  parameter logic [3:0] ORDER_OK = 4'b0001
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       win,
  input  logic [3:0] order,
  input  logic       reg_wr,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic [2:0] band,
  output logic [1:0] sel,
  output logic       hold,
  output logic       go,
  output logic       locked,
  output logic       search_failed,
  output logic       order_failed,
  output logic       lol
);

  logic [3:0] order_meta;
  logic [3:0] order_sync;
  logic [7:0] count;

  logic       seq_hold;
  logic       run;
  logic       search_start;
  logic [2:0] retries;
  logic [3:0] state_code;

  logic [2:0] search_band;
  logic       search_busy;
  logic       search_done;
  logic       search_fail;
  logic       meas_valid;
  logic [2:0] meas_band;
  logic [7:0] meas_count;
  logic       meas_long;

  logic       locked_reg;
  logic       loss;
  logic       ref_lost;
  logic       ref_lost_sync;
  logic       slow;
  logic [7:0] window_count;

  logic       restart;
  logic       change;
  logic       override_en;
  logic [2:0] override_band;

  // ---------------------------------------------------------------------------
  // Order code synchroniser
  // ---------------------------------------------------------------------------
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      order_meta <= '0;
      order_sync <= '0;
    end else begin
      order_meta <= order;
      order_sync <= order_meta;
    end

  // ---------------------------------------------------------------------------
  // Analog controls
  // ---------------------------------------------------------------------------
  // ref_lost raises hold without a reference clock. It clears on the first fb
  // cycle with a reference edge, so its ref-domain copy keeps hold up until
  // the sequencer has taken over.
  assign hold   = seq_hold | ref_lost | ref_lost_sync;
  assign locked = locked_reg & ~ref_lost;

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------
  pll_regs u_regs (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .reg_wr        (reg_wr),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .locked        (locked),
    .loss          (loss),
    .search_failed (search_failed),
    .order_failed  (order_failed),
    .band          (band),
    .ref_lost      (ref_lost_sync),
    .retries       (retries),
    .hold          (hold),
    .state_code    (state_code),
    .meas_count    (meas_count),
    .ratio_sel     (sel),
    .override_en   (override_en),
    .override_band (override_band),
    .restart       (restart),
    .change        (change),
    .lol           (lol)
  );

  pll_seq #(
    .BIAS_CYCLES    (BIAS_CYCLES),
    .RELEASE_CYCLES (RELEASE_CYCLES),
    .RETRY_GAP      (RETRY_GAP),
    .MAX_RETRIES    (MAX_RETRIES),
    .PRESET_CYCLES  (PRESET_CYCLES),
    .LOCK_TIMEOUT   (LOCK_TIMEOUT),
    .ORDER_OK       (ORDER_OK)
  ) u_seq (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .order         (order_sync),
    .restart       (restart),
    .change        (change),
    .override_en   (override_en),
    .override_band (override_band),
    .search_done   (search_done),
    .search_fail   (search_fail),
    .search_band   (search_band),
    .locked_reg    (locked_reg),
    .loss          (loss),
    .slow          (slow),
    .hold          (seq_hold),
    .go            (go),
    .run           (run),
    .search_start  (search_start),
    .band          (band),
    .search_failed (search_failed),
    .order_failed  (order_failed),
    .retries       (retries),
    .state_code    (state_code)
  );

  band_search #(
    .SETTLE_CYCLES (SETTLE_CYCLES),
    .STEP_CYCLES   (STEP_CYCLES),
    .FINAL_CYCLES  (FINAL_CYCLES),
    .REACH_COUNTS  (REACH_COUNTS)
  ) u_search (
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .start      (search_start),
    .count      (count),
    .band       (search_band),
    .busy       (search_busy),
    .done       (search_done),
    .failed     (search_fail),
    .meas_valid (meas_valid),
    .meas_band  (meas_band),
    .meas_count (meas_count),
    .meas_long  (meas_long)
  );

  fb_count u_count (
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .fb      (fb),
    .count   (count)
  );

  lock_detect #(
    .LOCK_WINDOW  (LOCK_WINDOW),
    .LOCK_WINDOWS (LOCK_WINDOWS),
    .WIN_CYCLES   (WIN_CYCLES)
  ) u_lock (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .fb            (fb),
    .count         (count),
    .win           (win),
    .hold          (seq_hold),
    .run           (run),
    .locked_reg    (locked_reg),
    .loss          (loss),
    .ref_lost      (ref_lost),
    .ref_lost_sync (ref_lost_sync),
    .slow          (slow),
    .window_count  (window_count)
  );

endmodule
