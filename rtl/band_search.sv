// =============================================================================
// band_search.sv  Band search by feedback count
// =============================================================================
`timescale 1ps/1ps

module band_search #(
  parameter int SETTLE_CYCLES = 4,
  parameter int STEP_CYCLES   = 32,
  parameter int FINAL_CYCLES  = 64,
  parameter int REACH_COUNTS  = 8
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [7:0] count,
  output logic [2:0] band,
  output logic       busy,
  output logic       done,
  output logic       failed,
  output logic       meas_valid,
  output logic [2:0] meas_band,
  output logic [7:0] meas_count,
  output logic       meas_long
);

  function automatic int larger(input int a, input int b);
    return (a > b) ? a : b;
  endfunction

  localparam int TIMER_MAX  = larger(SETTLE_CYCLES, larger(STEP_CYCLES, FINAL_CYCLES));
  localparam int TIMER_BITS = $clog2(TIMER_MAX + 1);

  localparam logic [TIMER_BITS-1:0] SETTLE_LOAD = TIMER_BITS'(SETTLE_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] STEP_LOAD   = TIMER_BITS'(STEP_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] FINAL_LOAD  = TIMER_BITS'(FINAL_CYCLES - 1);

  localparam logic [8:0] STEP_TARGET  = 9'(STEP_CYCLES);
  localparam logic [8:0] FINAL_TARGET = 9'(FINAL_CYCLES);
  localparam logic [8:0] SLOW_LIMIT   = 9'(FINAL_CYCLES - REACH_COUNTS);
  localparam logic [8:0] FAST_LIMIT   = 9'(FINAL_CYCLES + REACH_COUNTS);

  typedef enum logic [1:0] {
    IDLE   = 2'd0,
    SETTLE = 2'd1,
    COUNT  = 2'd2
  } state_t;

  typedef enum logic [1:0] {
    BINARY     = 2'd0,
    FINAL_LOW  = 2'd1,
    FINAL_HIGH = 2'd2
  } stage_t;

  function automatic logic [8:0] distance(input logic [7:0] measured);
    logic [8:0] value;
    value = {1'b0, measured};
    return (value > FINAL_TARGET) ? value - FINAL_TARGET : FINAL_TARGET - value;
  endfunction

  function automatic logic out_of_reach(input logic [2:0] chosen, input logic [7:0] measured);
    return (chosen == 3'd7 && {1'b0, measured} < SLOW_LIMIT)
        || (chosen == 3'd0 && {1'b0, measured} > FAST_LIMIT);
  endfunction

  state_t                state;
  stage_t                stage;
  logic [1:0]            bit_index;
  logic [2:0]            result;
  logic [TIMER_BITS-1:0] timer;
  logic [7:0]            count_start;
  logic [7:0]            low_count;
  logic [7:0]            measured;
  logic [2:0]            kept;

  assign busy     = (state != IDLE);
  assign measured = count - count_start;

  // Fast trial clears its bit
  always_comb begin
    kept = band;
    if ({1'b0, measured} > STEP_TARGET)
      kept[bit_index] = 1'b0;
  end

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      stage       <= BINARY;
      bit_index   <= 2'd2;
      result      <= 3'd0;
      band        <= 3'd0;
      timer       <= '0;
      count_start <= '0;
      low_count   <= '0;
      done        <= 1'b0;
      failed      <= 1'b0;
      meas_valid  <= 1'b0;
      meas_band   <= 3'd0;
      meas_count  <= '0;
      meas_long   <= 1'b0;
    end else begin
      done       <= 1'b0;
      meas_valid <= 1'b0;

      if (start) begin
        state     <= SETTLE;
        stage     <= BINARY;
        bit_index <= 2'd2;
        result    <= 3'd0;
        band      <= 3'b100;
        timer     <= SETTLE_LOAD;
        failed    <= 1'b0;
      end else begin
        case (state)
          SETTLE:
            if (timer == '0) begin
              state       <= COUNT;
              timer       <= (stage == BINARY) ? STEP_LOAD : FINAL_LOAD;
              count_start <= count;
            end else begin
              timer <= timer - 1'b1;
            end

          COUNT:
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else begin
              meas_valid <= 1'b1;
              meas_band  <= band;
              meas_count <= measured;
              meas_long  <= (stage != BINARY);
              state      <= SETTLE;
              timer      <= SETTLE_LOAD;

              case (stage)
                // Next bit or final pair
                BINARY: begin
                  result <= kept;
                  if (bit_index != 2'd0) begin
                    band      <= kept | (3'b001 << (bit_index - 2'd1));
                    bit_index <= bit_index - 2'd1;
                  end else begin
                    band  <= kept;
                    stage <= FINAL_LOW;
                  end
                end

                // Band 7 counts alone
                FINAL_LOW: begin
                  low_count <= measured;
                  if (result != 3'd7) begin
                    band  <= result + 3'd1;
                    stage <= FINAL_HIGH;
                  end else begin
                    state  <= IDLE;
                    done   <= 1'b1;
                    failed <= out_of_reach(result, measured);
                  end
                end

                // Nearer count, low band on a tie
                default: begin
                  state <= IDLE;
                  done  <= 1'b1;
                  if (distance(measured) < distance(low_count)) begin
                    failed <= out_of_reach(band, measured);
                  end else begin
                    band   <= result;
                    failed <= out_of_reach(result, low_count);
                  end
                end
              endcase
            end

          default: ;
        endcase
      end
    end

endmodule
