// =============================================================================
// smoke_tb.sv  Control logic against a behavioural loop
// =============================================================================
`timescale 1ps/1ps

module smoke_tb;

  localparam real US         = 1.0e6;
  localparam real NS         = 1.0e3;
  localparam real BAND_BASE  = 2.9e9;
  localparam real BAND_STEP  = 1.09;
  localparam real WIN_LIMIT  = 40.0;
  localparam real FREQ_GAIN  = 1.0 / 16.0;
  localparam real PHASE_GAIN = 1.0 / 8.0;

  // ---------------------------------------------------------------------------
  // Bench controls
  // ---------------------------------------------------------------------------
  real ref_period = 4000.0;
  real reach      = 0.12;
  int  bad_orders = 0;
  bit  ref_enable = 1'b1;

  logic       ref_clk   = 1'b0;
  logic       rst_n;
  logic       fb        = 1'b0;
  logic       win       = 1'b0;
  logic [3:0] order;
  logic       reg_wr    = 1'b0;
  logic [1:0] reg_addr  = 2'd0;
  logic [7:0] reg_wdata = 8'd0;

  logic [7:0] reg_rdata;
  logic [2:0] band;
  logic [1:0] sel;
  logic       hold;
  logic       go;
  logic       locked;
  logic       search_failed;
  logic       order_failed;
  logic       lol;

  pll_ctrl dut (
    .ref_clk       (ref_clk),
    .rst_n         (rst_n),
    .fb            (fb),
    .win           (win),
    .order         (order),
    .reg_wr        (reg_wr),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_rdata     (reg_rdata),
    .band          (band),
    .sel           (sel),
    .hold          (hold),
    .go            (go),
    .locked        (locked),
    .search_failed (search_failed),
    .order_failed  (order_failed),
    .lol           (lol)
  );

  // ---------------------------------------------------------------------------
  // Reference
  // ---------------------------------------------------------------------------
  // A stopped reference stays low and comes back on its old edge grid.
  real ref_rise = 0.0;

  initial forever begin
    #(ref_period / 2);
    ref_clk = ref_enable ? ~ref_clk : 1'b0;
  end

  always @(posedge ref_clk) ref_rise = $realtime;

  // ---------------------------------------------------------------------------
  // Oscillator, divider and loop
  // ---------------------------------------------------------------------------
  real fb_rise     = 0.0;
  real fb_period   = 4000.0;
  real freq_period = 4000.0;

  function automatic real divide_ratio(input logic [1:0] code);
    case (code)
      2'b00:   return 14.0;
      2'b11:   return 18.0;
      default: return 16.0;
    endcase
  endfunction

  function automatic real band_frequency(input int b);
    return BAND_BASE * (BAND_STEP ** b);
  endfunction

  // Held: the band's preset. Closed: frequency relaxes onto the reference and
  // the phase onto its edge when the band reaches it, else onto the reach limit.
  task automatic loop_step();
    real ratio, preset, target, aim, error;
    ratio  = divide_ratio(sel);
    preset = band_frequency(band);
    if (hold) begin
      freq_period = ratio * 1.0e12 / preset;
      fb_period   = freq_period;
    end else begin
      target = ratio * 1.0e12 / ref_period;
      aim    = target;
      if (aim > preset * (1.0 + reach)) aim = preset * (1.0 + reach);
      if (aim < preset * (1.0 - reach)) aim = preset * (1.0 - reach);
      freq_period += (ratio * 1.0e12 / aim - freq_period) * FREQ_GAIN;
      fb_period    = freq_period;
      if (aim == target && $realtime - ref_rise < 1.5 * ref_period) begin
        error = $realtime - ref_rise;
        if (error > ref_period / 2) error -= ref_period;
        fb_period = freq_period - error * PHASE_GAIN;
      end
    end
  endtask

  initial forever begin
    fb = 1'b0;
    wait (go === 1'b1);
    #(fb_period);
    while (go === 1'b1) begin
      fb      = 1'b1;
      fb_rise = $realtime;
      loop_step();
      #(fb_period / 2) fb = 1'b0;
      #(fb_period / 2);
    end
  end

  // Judge the window 100 ps after each edge, once both edges of a pair are in.
  // While held the detector output means nothing, so drive it high to show
  // that it is ignored.
  task automatic judge_window();
    real gap;
    #100;
    gap = fb_rise - ref_rise;
    if (gap < 0.0) gap = -gap;
    win = hold ? 1'b1 : (gap < WIN_LIMIT);
  endtask

  always @(posedge ref_clk) judge_window();
  always @(posedge fb)      judge_window();

  // ---------------------------------------------------------------------------
  // Order samplers
  // ---------------------------------------------------------------------------
  int releases = 0;

  always @(posedge go) releases++;

  assign order = (go !== 1'b1)            ? 4'b0000
               : (releases <= bad_orders) ? 4'b0100
               :                            4'b0001;

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------
  bit  locked_seen = 1'b0;
  real hold_rise   = 0.0;
  int  hold_falls  = 0;

  always @(posedge locked) locked_seen = 1'b1;
  always @(posedge hold)   hold_rise   = $realtime;
  always @(negedge hold)   hold_falls++;

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  function automatic int nearest_band(input real target);
    real best;
    int  choice;
    choice = 0;
    best   = 1.0e30;
    for (int b = 0; b < 8; b++) begin
      real gap;
      gap = band_frequency(b) - target;
      if (gap < 0.0) gap = -gap;
      if (gap < best) begin
        best   = gap;
        choice = b;
      end
    end
    return choice;
  endfunction

  // Reset falls after time 0 so that flops with no clock still see the edge
  task automatic reset_dut();
    #1;
    rst_n       = 1'b0;
    releases    = 0;
    repeat (5) @(posedge ref_clk);
    @(negedge ref_clk);
    locked_seen = 1'b0;
    rst_n       = 1'b1;
  endtask

  task automatic write_reg(input logic [1:0] addr, input logic [7:0] data);
    @(negedge ref_clk);
    reg_wr    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_wr    = 1'b0;
  endtask

  task automatic read_reg(input logic [1:0] addr, output logic [7:0] data);
    reg_addr = addr;
    #1;
    data = reg_rdata;
  endtask

  task automatic wait_locked(input real timeout, output real waited);
    real start;
    start = $realtime;
    while (locked !== 1'b1 && $realtime - start < timeout) #(NS);
    waited = $realtime - start;
  endtask

  task automatic expect_lock(input string name, input real timeout, input int expected_band);
    real waited;
    wait_locked(timeout, waited);
    if (locked !== 1'b1)
      $fatal(1, "%s: no lock within %0.2f us", name, timeout / US);
    if (band != expected_band)
      $fatal(1, "%s: locked on band %0d, expected %0d", name, band, expected_band);
    $display("%s: locked on band %0d after %0.2f us", name, band, waited / US);
  endtask

  task automatic expect_stays_locked(input string name, input real span);
    real start;
    start = $realtime;
    while ($realtime - start < span) begin
      @(posedge ref_clk);
      if (locked !== 1'b1) $fatal(1, "%s: lock dropped", name);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  initial begin
    logic [7:0] status;
    logic [7:0] info;
    real        missing;
    real        lock_period;
    int         expected;
    int         first_band;

    // Cold start at N = 16
    reset_dut();
    expected = nearest_band(16.0 * 1.0e12 / ref_period);
    expect_lock("cold start", 3.0 * US, expected);
    expect_stays_locked("cold start", 1.0 * US);
    if (search_failed || order_failed || lol || sel != 2'b01)
      $fatal(1, "cold start: flags %b%b%b sel %b", search_failed, order_failed, lol, sel);
    $display("PASS cold start");

    // Band override while locked
    write_reg(2'd0, {2'b00, 3'd3, 1'b1, 2'd1});
    repeat (4) @(posedge ref_clk);
    if (locked) $fatal(1, "override: lock kept across the band change");
    expect_lock("override", 2.0 * US, 3);
    expect_stays_locked("override", 0.5 * US);
    $display("PASS band override");

    // Two wrong order codes, then right
    bad_orders = 2;
    reset_dut();
    expect_lock("order retry", 4.0 * US, expected);
    read_reg(2'd2, info);
    if (info[2:0] != 3'd2 || order_failed)
      $fatal(1, "order retry: %0d retries, order_failed %b", info[2:0], order_failed);
    $display("PASS order retry");

    // Order code wrong for good
    bad_orders = 1000;
    reset_dut();
    #(3.0 * US);
    read_reg(2'd2, info);
    read_reg(2'd1, status);
    if (!order_failed || !status[3] || info[2:0] != 3'd4 || info[7:4] != 4'd7 || go || !hold)
      $fatal(1, "order fail: flag %b retries %0d state %0d go %b hold %b",
             order_failed, info[2:0], info[7:4], go, hold);
    if (locked_seen) $fatal(1, "order fail: lock claimed");
    $display("PASS order failure after %0d releases", releases);
    bad_orders = 0;

    // Reference at 400 MHz
    ref_period = 2500.0;
    reset_dut();
    #(4.0 * US);
    read_reg(2'd1, status);
    if (!search_failed || !status[2] || !hold)
      $fatal(1, "unreachable: search_failed %b hold %b", search_failed, hold);
    if (locked_seen) $fatal(1, "unreachable: lock claimed");
    $display("PASS unreachable target, band %0d", band);
    ref_period = 4000.0;

    // Reference stop while locked
    reset_dut();
    expect_lock("reference stop", 3.0 * US, expected);
    expect_stays_locked("reference stop", 0.2 * US);
    @(negedge ref_clk);
    ref_enable  = 1'b0;
    missing     = ref_rise + ref_period;
    lock_period = fb_period;
    hold_falls  = 0;
    #(100.0 * NS);
    if (!(hold_rise > missing))
      $fatal(1, "reference stop: hold did not rise");
    if (hold_rise - missing > 4.0 * lock_period)
      $fatal(1, "reference stop: hold %0.0f ps after the missing edge", hold_rise - missing);
    if (locked !== 1'b0 || hold !== 1'b1)
      $fatal(1, "reference stop: locked %b hold %b", locked, hold);
    $display("reference stop: hold %0.0f ps after the first missing edge", hold_rise - missing);
    ref_enable = 1'b1;
    #(40.0 * NS);
    if (locked !== 1'b0 || hold !== 1'b1 || lol !== 1'b1)
      $fatal(1, "reference stop: after return locked %b hold %b lol %b", locked, hold, lol);
    expect_lock("reference stop", 3.0 * US, expected);
    if (hold_falls != 1)
      $fatal(1, "reference stop: hold fell %0d times before relock", hold_falls);
    read_reg(2'd1, status);
    if (!lol || !status[1] || !status[7])
      $fatal(1, "reference stop: sticky status %b", status);
    write_reg(2'd1, 8'h82);
    read_reg(2'd1, status);
    if (lol || status[1] || status[7])
      $fatal(1, "reference stop: sticky bits not cleared, %b", status);
    $display("PASS reference stop and relock");

    // Ratio change to N = 18
    write_reg(2'd0, {2'b00, 3'd3, 1'b0, 2'd2});
    expected = nearest_band(18.0 * 1.0e12 / ref_period);
    repeat (4) @(posedge ref_clk);
    if (locked) $fatal(1, "ratio change: lock kept");
    expect_lock("ratio change", 3.0 * US, expected);
    if (sel != 2'b11) $fatal(1, "ratio change: sel %b", sel);
    expect_stays_locked("ratio change", 0.5 * US);
    $display("PASS ratio change to N = 18");

    // Neighbour band, then search failure
    reach = 0.01;
    reset_dut();
    wait (dut.u_seq.state_code == 4'd5);
    first_band = band;
    #(6.0 * US);
    if (!search_failed || locked_seen || band != first_band - 1)
      $fatal(1, "neighbour: failed %b band %0d after %0d", search_failed, band, first_band);
    $display("PASS neighbour band %0d after %0d, then search failed", band, first_band);
    reach = 0.12;

    $finish;
  end

  initial begin
    #(60.0 * US);
    $fatal(1, "bench timeout");
  end

endmodule
