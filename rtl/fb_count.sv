// =============================================================================
// fb_count.sv  Feedback edge counter, Gray-coded into ref_clk
// =============================================================================
`timescale 1ps/1ps

module fb_count (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       fb,
  output logic [7:0] count
);

  function automatic logic [7:0] gray_to_binary(input logic [7:0] gray);
    logic [7:0] binary;
    binary[7] = gray[7];
    for (int i = 6; i >= 0; i--)
      binary[i] = binary[i + 1] ^ gray[i];
    return binary;
  endfunction

  function automatic logic [7:0] binary_to_gray(input logic [7:0] binary);
    return binary ^ (binary >> 1);
  endfunction

  // ---------------------------------------------------------------------------
  // Feedback domain
  // ---------------------------------------------------------------------------
  // The count advances on the falling edge: at lock the rising edge of fb sits
  // on the ref_clk edge, the falling edge half a period away.
  logic [7:0] gray_fb;

  always_ff @(negedge fb or negedge rst_n)
    if (!rst_n) gray_fb <= '0;
    else        gray_fb <= binary_to_gray(gray_to_binary(gray_fb) + 8'd1);

  // ---------------------------------------------------------------------------
  // Reference domain
  // ---------------------------------------------------------------------------
  logic [7:0] gray_meta;
  logic [7:0] gray_sync;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      count     <= '0;
    end else begin
      gray_meta <= gray_fb;
      gray_sync <= gray_meta;
      count     <= gray_to_binary(gray_sync);
    end

endmodule
