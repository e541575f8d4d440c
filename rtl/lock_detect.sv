// =============================================================================
// lock_detect.sv  Lock, slip and reference watchdog
// =============================================================================
`timescale 1ps/1ps

module lock_detect #(
  parameter int LOCK_WINDOW  = 32,
  parameter int LOCK_WINDOWS = 4,
  parameter int WIN_CYCLES   = 32
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic [7:0] count,
  input  logic       win,
  input  logic       hold,
  input  logic       run,
  output logic       locked_reg,
  output logic       loss,
  output logic       ref_lost,
  output logic       ref_lost_sync,
  output logic       slow,
  output logic [7:0] window_count
);

  localparam int WINDOW_BITS = $clog2(LOCK_WINDOW + 1);
  localparam int GOOD_BITS   = $clog2(LOCK_WINDOWS + 1);
  localparam int WIN_BITS    = $clog2(WIN_CYCLES + 1);

  localparam logic [WINDOW_BITS-1:0] WINDOW_LOAD  = WINDOW_BITS'(LOCK_WINDOW - 1);
  localparam logic [GOOD_BITS-1:0]   GOOD_FULL    = GOOD_BITS'(LOCK_WINDOWS);
  localparam logic [WIN_BITS-1:0]    WIN_FULL     = WIN_BITS'(WIN_CYCLES);
  localparam logic [8:0]          WINDOW_EDGES = 9'(LOCK_WINDOW);
  localparam logic [8:0]          WINDOW_LOW   = 9'(LOCK_WINDOW - 1);
  localparam logic [8:0]          WINDOW_HIGH  = 9'(LOCK_WINDOW + 1);

  // ---------------------------------------------------------------------------
  // Reference watchdog
  // ---------------------------------------------------------------------------
  logic       ref_toggle;
  logic       toggle_sample;
  logic       toggle_last;
  logic [1:0] missed;
  logic       ref_lost_meta;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) ref_toggle <= 1'b0;
    else        ref_toggle <= ~ref_toggle;

  // Compare the first sample directly rather than a synchronised copy, so that
  // hold rises within four fb cycles of a lost reference. At lock the toggle
  // moves 2 ns from the fb falling edge; a late sample while unlocked shifts
  // the miss count by one cycle at most.
  always_ff @(negedge fb or negedge rst_n)
    if (!rst_n) begin
      toggle_sample <= 1'b0;
      toggle_last   <= 1'b0;
      missed        <= 2'd0;
      ref_lost      <= 1'b0;
    end else begin
      toggle_sample <= ref_toggle;
      toggle_last   <= toggle_sample;
      if (toggle_sample != toggle_last) begin
        missed   <= 2'd0;
        ref_lost <= 1'b0;
      end else if (missed != 2'd3) begin
        missed <= missed + 2'd1;
        if (missed == 2'd2)
          ref_lost <= 1'b1;
      end
    end

  // Set straight from ref_lost and released through two flops: ref_clk is
  // missing while it rises, so the first edge back must already see it. No
  // reset is needed, as ref_lost is low in reset and shifts through in two
  // ref_clk edges.
  always_ff @(posedge ref_clk or posedge ref_lost)
    if (ref_lost) begin
      ref_lost_meta <= 1'b1;
      ref_lost_sync <= 1'b1;
    end else begin
      ref_lost_meta <= 1'b0;
      ref_lost_sync <= ref_lost_meta;
    end

  // ---------------------------------------------------------------------------
  // Phase window
  // ---------------------------------------------------------------------------
  logic                win_meta;
  logic                win_sync;
  logic [WIN_BITS-1:0] win_run;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      win_meta <= 1'b0;
      win_sync <= 1'b0;
    end else begin
      win_meta <= win;
      win_sync <= win_meta;
    end

  // ---------------------------------------------------------------------------
  // Frequency windows
  // ---------------------------------------------------------------------------
  logic [WINDOW_BITS-1:0] window_timer;
  logic [7:0]             window_start;
  logic [7:0]             window_edges;
  logic [GOOD_BITS-1:0]   good_windows;
  logic                   window_good;

  assign window_edges = count - window_start;
  assign window_good  = ({1'b0, window_edges} >= WINDOW_LOW)
                     && ({1'b0, window_edges} <= WINDOW_HIGH);

  // ---------------------------------------------------------------------------
  // Slip
  // ---------------------------------------------------------------------------
  logic [7:0]        count_last;
  logic [7:0]        count_step;
  logic signed [9:0] slip;
  logic signed [9:0] slip_next;
  logic              slipped;
  logic              loss_next;

  assign count_step = count - count_last;
  assign slip_next  = slip + $signed({2'b00, count_step}) - 10'sd1;
  assign slipped    = (slip_next >= 10'sd2) || (slip_next <= -10'sd2);
  assign loss_next  = run && locked_reg && (slipped || ref_lost_sync);

  // ---------------------------------------------------------------------------
  // Lock state
  // ---------------------------------------------------------------------------
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      win_run      <= '0;
      window_timer <= WINDOW_LOAD;
      window_start <= '0;
      window_count <= '0;
      good_windows <= '0;
      slow         <= 1'b0;
      count_last   <= '0;
      slip         <= '0;
      locked_reg   <= 1'b0;
      loss         <= 1'b0;
    end else begin
      count_last <= count;
      loss       <= loss_next;

      // Consecutive cycles inside the window
      if (!win_sync || hold || !run || loss_next)
        win_run <= '0;
      else if (win_run != WIN_FULL)
        win_run <= win_run + 1'b1;

      // Window count and good-window run
      if (!run) begin
        window_timer <= WINDOW_LOAD;
        window_start <= count;
        good_windows <= '0;
      end else if (window_timer == '0) begin
        window_timer <= WINDOW_LOAD;
        window_start <= count;
        window_count <= window_edges;
        slow         <= ({1'b0, window_edges} < WINDOW_EDGES);
        if (!window_good || loss_next)
          good_windows <= '0;
        else if (good_windows != GOOD_FULL)
          good_windows <= good_windows + 1'b1;
      end else begin
        window_timer <= window_timer - 1'b1;
        if (loss_next)
          good_windows <= '0;
      end

      // Lock flag and slip accumulator
      if (!run || loss_next) begin
        locked_reg <= 1'b0;
        slip       <= '0;
      end else if (locked_reg) begin
        slip <= slip_next;
      end else begin
        slip <= '0;
        if (good_windows == GOOD_FULL && win_run == WIN_FULL)
          locked_reg <= 1'b1;
      end
    end

endmodule
