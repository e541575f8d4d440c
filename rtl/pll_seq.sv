// =============================================================================
// pll_seq.sv  Start-up, search and lock sequencer
// =============================================================================
`timescale 1ps/1ps

module pll_seq #(
  parameter int         BIAS_CYCLES    = 40,
  parameter int         RELEASE_CYCLES = 8,
  parameter int         RETRY_GAP      = 4,
  parameter int         MAX_RETRIES    = 4,
  parameter int         PRESET_CYCLES  = 24,
  parameter int         LOCK_TIMEOUT   = 512,
  parameter logic [3:0] ORDER_OK       = 4'b0001
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] order,
  input  logic       restart,
  input  logic       change,
  input  logic       override_en,
  input  logic [2:0] override_band,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [2:0] search_band,
  input  logic       locked_reg,
  input  logic       loss,
  input  logic       slow,
  output logic       hold,
  output logic       go,
  output logic       run,
  output logic       search_start,
  output logic [2:0] band,
  output logic       search_failed,
  output logic       order_failed,
  output logic [2:0] retries,
  output logic [3:0] state_code
);

  function automatic int larger(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  localparam int TIMER_MAX  = larger(larger(BIAS_CYCLES, RELEASE_CYCLES),
                                     larger(larger(RETRY_GAP, PRESET_CYCLES), LOCK_TIMEOUT));
  localparam int TIMER_BITS = $clog2(TIMER_MAX + 1);

  localparam logic [TIMER_BITS-1:0] BIAS_LOAD    = TIMER_BITS'(BIAS_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] RELEASE_LOAD = TIMER_BITS'(RELEASE_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] RETRY_LOAD   = TIMER_BITS'(RETRY_GAP - 1);
  localparam logic [TIMER_BITS-1:0] PRESET_LOAD  = TIMER_BITS'(PRESET_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] TIMEOUT_LOAD = TIMER_BITS'(LOCK_TIMEOUT - 1);
  localparam logic [2:0]            RETRY_LIMIT  = 3'(MAX_RETRIES);

  typedef enum logic [3:0] {
    BIAS     = 4'd0,
    RELEASE  = 4'd1,
    RETRY    = 4'd2,
    SEARCH   = 4'd3,
    PRESET   = 4'd4,
    LOCKWAIT = 4'd5,
    LOCKED   = 4'd6,
    FAILED   = 4'd7,
    RECOVER  = 4'd8
  } state_t;

  state_t                state;
  state_t                state_next;
  logic [TIMER_BITS-1:0] timer;
  logic [TIMER_BITS-1:0] timer_next;
  logic [2:0]            band_next;
  logic [2:0]            retries_next;
  logic                  released;
  logic                  released_next;
  logic                  neighbour_tried;
  logic                  neighbour_tried_next;
  logic                  search_failed_next;
  logic                  order_failed_next;
  logic                  start_next;

  assign state_code = state;

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------
  always_comb begin
    state_next           = state;
    timer_next           = (timer == '0) ? '0 : timer - 1'b1;
    band_next            = band;
    retries_next         = retries;
    released_next        = released;
    neighbour_tried_next = neighbour_tried;
    search_failed_next   = search_failed;
    order_failed_next    = order_failed;
    start_next           = 1'b0;

    case (state)
      BIAS:
        if (timer == '0) begin
          state_next = RELEASE;
          timer_next = RELEASE_LOAD;
        end

      RELEASE:
        if (timer == '0) begin
          if (order == ORDER_OK) begin
            released_next = 1'b1;
            state_next    = SEARCH;
          end else if (retries >= RETRY_LIMIT) begin
            order_failed_next = 1'b1;
            state_next        = FAILED;
          end else begin
            retries_next = retries + 3'd1;
            state_next   = RETRY;
            timer_next   = RETRY_LOAD;
          end
        end

      RETRY:
        if (timer == '0) begin
          state_next = RELEASE;
          timer_next = RELEASE_LOAD;
        end

      // Ignore band and done while the start pulse is out: both still belong
      // to the previous search.
      SEARCH:
        if (!search_start) begin
          band_next = search_band;
          if (search_done) begin
            if (search_fail) begin
              search_failed_next = 1'b1;
              state_next         = FAILED;
            end else begin
              state_next = PRESET;
              timer_next = PRESET_LOAD;
            end
          end
        end

      PRESET:
        if (timer == '0) begin
          state_next = LOCKWAIT;
          timer_next = TIMEOUT_LOAD;
        end

      LOCKWAIT:
        if (locked_reg) begin
          state_next = LOCKED;
        end else if (timer == '0) begin
          if (override_en) begin
            state_next = PRESET;
            timer_next = PRESET_LOAD;
          end else if (!neighbour_tried && (slow ? band != 3'd7 : band != 3'd0)) begin
            band_next            = slow ? band + 3'd1 : band - 3'd1;
            neighbour_tried_next = 1'b1;
            state_next           = PRESET;
            timer_next           = PRESET_LOAD;
          end else begin
            search_failed_next = 1'b1;
            state_next         = FAILED;
          end
        end

      LOCKED:
        if (loss)
          state_next = SEARCH;

      RECOVER:
        if (timer == '0)
          state_next = SEARCH;

      default: ;
    endcase

    // Register commands
    if (restart || (change && state == FAILED && !released)) begin
      state_next         = BIAS;
      timer_next         = BIAS_LOAD;
      retries_next       = 3'd0;
      released_next      = 1'b0;
      search_failed_next = 1'b0;
      order_failed_next  = 1'b0;
    end else if (change && released) begin
      state_next = SEARCH;
    end

    // Search entry, or the override band straight to preset
    // A search entered with the loop closed first waits in RECOVER, so that
    // vctrl is back at its preset before the first count.
    if (state_next == SEARCH && (state != SEARCH || change)) begin
      neighbour_tried_next = 1'b0;
      search_failed_next   = 1'b0;
      if (override_en) begin
        state_next = PRESET;
        timer_next = PRESET_LOAD;
        band_next  = override_band;
      end else if (state == LOCKWAIT || state == LOCKED || (state == RECOVER && timer != '0)) begin
        state_next = RECOVER;
        timer_next = PRESET_LOAD;
      end else begin
        start_next = 1'b1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // State and outputs
  // ---------------------------------------------------------------------------
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state           <= BIAS;
      timer           <= BIAS_LOAD;
      band            <= 3'd3;
      retries         <= 3'd0;
      released        <= 1'b0;
      neighbour_tried <= 1'b0;
      search_failed   <= 1'b0;
      order_failed    <= 1'b0;
      search_start    <= 1'b0;
      hold            <= 1'b1;
      go              <= 1'b0;
      run             <= 1'b0;
    end else begin
      state           <= state_next;
      timer           <= timer_next;
      band            <= band_next;
      retries         <= retries_next;
      released        <= released_next;
      neighbour_tried <= neighbour_tried_next;
      search_failed   <= search_failed_next;
      order_failed    <= order_failed_next;
      search_start    <= start_next;
      hold            <= (state_next != LOCKWAIT) && (state_next != LOCKED);
      go              <= (state_next != BIAS) && (state_next != RETRY)
                      && (state_next != FAILED || released_next);
      run             <= (state_next == LOCKWAIT) || (state_next == LOCKED);
    end

endmodule
