// =============================================================================
// pll_regs.sv  Control and status registers
// =============================================================================
`timescale 1ps/1ps

module pll_regs (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       reg_wr,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  input  logic       locked,
  input  logic       loss,
  input  logic       search_failed,
  input  logic       order_failed,
  input  logic [2:0] band,
  input  logic       ref_lost,
  input  logic [2:0] retries,
  input  logic       hold,
  input  logic [3:0] state_code,
  input  logic [7:0] meas_count,
  output logic [1:0] ratio_sel,
  output logic       override_en,
  output logic [2:0] override_band,
  output logic       restart,
  output logic       change,
  output logic       lol
);

  localparam logic [1:0] ADDR_CTRL   = 2'd0;
  localparam logic [1:0] ADDR_STATUS = 2'd1;
  localparam logic [1:0] ADDR_INFO   = 2'd2;

  logic [1:0] ratio;
  logic       ref_lost_seen;
  logic       ctrl_write;
  logic       status_write;

  assign ctrl_write   = reg_wr && (reg_addr == ADDR_CTRL);
  assign status_write = reg_wr && (reg_addr == ADDR_STATUS);

  // ---------------------------------------------------------------------------
  // CTRL
  // ---------------------------------------------------------------------------
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      ratio         <= 2'd1;
      override_en   <= 1'b0;
      override_band <= 3'd3;
      restart       <= 1'b0;
      change        <= 1'b0;
    end else begin
      restart <= ctrl_write && reg_wdata[7];
      change  <= ctrl_write && (reg_wdata[5:0] != {override_band, override_en, ratio});
      if (ctrl_write) begin
        ratio         <= reg_wdata[1:0];
        override_en   <= reg_wdata[2];
        override_band <= reg_wdata[5:3];
      end
    end

  // Reserved ratio 3 runs at N = 16
  always_comb
    case (ratio)
      2'd0:    ratio_sel = 2'b00;
      2'd2:    ratio_sel = 2'b11;
      default: ratio_sel = 2'b01;
    endcase

  // ---------------------------------------------------------------------------
  // STATUS sticky bits
  // ---------------------------------------------------------------------------
  // A new event wins over a clear written in the same cycle.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      lol           <= 1'b0;
      ref_lost_seen <= 1'b0;
    end else begin
      if (loss)
        lol <= 1'b1;
      else if (status_write && reg_wdata[1])
        lol <= 1'b0;

      if (ref_lost)
        ref_lost_seen <= 1'b1;
      else if (status_write && reg_wdata[7])
        ref_lost_seen <= 1'b0;
    end

  // ---------------------------------------------------------------------------
  // Read
  // ---------------------------------------------------------------------------
  always_comb
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {2'b00, override_band, override_en, ratio};
      ADDR_STATUS: reg_rdata = {ref_lost_seen, band, order_failed, search_failed, lol, locked};
      ADDR_INFO:   reg_rdata = {state_code, hold, retries};
      default:     reg_rdata = meas_count;  // COUNT
    endcase

endmodule
