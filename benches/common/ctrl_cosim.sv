// Control logic under d_cosim

`timescale 1ns/1ps
module ctrl_cosim #(
  parameter int         FORCE_BAND   = -1,     // BAND's reset value with force set, or -1 for none
  parameter logic [2:0] TEST         = 3'b000, // TEST's reset value
  parameter int         TEST_AFTER   = -1,     // written to TEST once the pins are handed over
  parameter logic       HANDOVER     = 1'b0,   // hold the pins at HOLD_* until the release
  parameter logic [1:0] HOLD_PRESET  = 2'b10,
  parameter logic [1:0] HOLD_GEAR    = 2'b11,
  parameter real        RESET_NS     = 1.0,
  parameter int         WIN1         = 20,     // clk_ctl cycles at /1 after the lock flag
  parameter logic       WAIT_LOCK    = 1'b1,   // or after the hand-over
  parameter int         WIN2         = 4,
  parameter int         WIN4         = 5,
  parameter int         HOST_LIMIT   = 64,     // host_clk cycles a write may take to cross
  parameter logic       DIV_STEPS    = 1'b1,
  parameter real        STEP_NS      = 0.0,    // a reference step at this time: end TAIL cycles after
  parameter int         TAIL         = 48,     // the first sign reversal that follows it
  parameter real        HOST_HALF_NS = 2.5
) (
  input  logic [5:0]  i,
  output logic [14:0] o
);

  logic clk_ctl, su, sd, shl, shs, lost;
  assign {lost, shs, shl, sd, su, clk_ctl} = i;

  logic       rst_n;
  logic       host_clk = 1'b0;
  logic       host_we = 1'b0;
  logic [2:0] host_addr = 3'd0;
  logic [7:0] host_wdata = 8'd0;
  logic [7:0] host_rdata;
  logic [1:0] preset, gear, icp, div;
  logic [2:0] band;
  logic       lock, lol, range_err;

  // Start from the forced band and TEST as reset values, so the logic releases two clk_ctl
  // cycles after rst_n instead of after two register crossings (about 170 ns).
  localparam logic [3:0] BAND_RESET = FORCE_BAND >= 0 ? {1'b1, 3'(FORCE_BAND)} : 4'b0000;

  megdel_ctrl #(.BAND_RESET(BAND_RESET), .TEST_RESET(TEST)) dut (
    .clk_ctl, .rst_n, .lost, .su, .sd, .shl, .shs,
    .host_clk, .host_we, .host_addr, .host_wdata, .host_rdata,
    .preset, .gear, .band, .icp, .div, .lock, .lol, .range_err
  );

  // SoC stand-in: power-on reset and a register clock that runs only around a write.
  // A free-running clock inside d_cosim is a breakpoint for the analog solver at every edge.
  task automatic host_cycles(input int n);
    repeat (2 * n) #(HOST_HALF_NS) host_clk = ~host_clk;
  endtask

  // start rst_n from X so its first 0 is an edge the asynchronous resets see
  initial begin
    rst_n = 1'b0;
    #(RESET_NS) rst_n = 1'b1;
  end

  // Run host_clk until the register set has crossed into clk_ctl and its acknowledge has come
  // back, and no longer: every host_clk edge is a breakpoint for the analog solver.
  task automatic host_write(input logic [2:0] addr, input logic [7:0] data);
    int n;
    host_cycles(2);
    host_we = 1'b1;
    host_addr = addr;
    host_wdata = data;
    host_cycles(1);
    host_we = 1'b0;
    n = 0;
    do begin
      host_cycles(1);
      n++;
    end while ((dut.regs.config_dirty || dut.regs.config_req != dut.regs.config_ack_host)
               && n < HOST_LIMIT);
    if (n >= HOST_LIMIT) $fatal(1, "ctrl_cosim: register %0d not taken within %0d host_clk cycles", addr, n);
    $display("ctrl_cosim: t = %0.0f ps, register %0d <= %b after %0d host_clk cycles",
             $realtime * 1000, addr, data, n);
    $fflush;
  endtask

  logic done = 1'b0;
  logic handed = !HANDOVER;
  initial begin
    @(posedge rst_n);
    if (TEST_AFTER >= 0) begin
      wait (handed);
      host_write(3'd3, 8'(TEST_AFTER));
    end

    if (STEP_NS > 0.0) begin
      // end the run once the line has crossed the new period and settled
      if ($realtime < STEP_NS) #(STEP_NS - $realtime);
      do @(negedge clk_ctl); while (!(su && !sd));
      do @(negedge clk_ctl); while (!(sd && !su));
      $display("ctrl_cosim: t = %0.0f ps, first reversal after the step", $realtime * 1000);
      repeat (TAIL) @(posedge clk_ctl);
    end else begin
      // step through the divide ratios once locked, then end the run
      if (WAIT_LOCK) wait (lock === 1'b1);
      else wait (handed);
      repeat (WIN1) @(posedge clk_ctl);
      if (DIV_STEPS) begin
        host_write(3'd2, 8'd1);
        wait (div == 2'b01);
        repeat (WIN2) @(posedge clk_ctl);
        host_write(3'd2, 8'd2);
        wait (div == 2'b10);
        repeat (WIN4) @(posedge clk_ctl);
      end
    end
    done = 1'b1;
  end

  // hand the pins to the logic once it has released the pump
  always @(posedge clk_ctl)
    if (!handed && rst_n && !lost && preset == 2'b00) begin
      handed <= 1'b1;
      $display("ctrl_cosim: t = %0.0f ps, pins handed to the logic", $realtime * 1000);
      $fflush;
    end

  // d_cosim passes on changes only: hold every pin at 0 for 1 ps so the first values reach the deck
  logic alive = 1'b0;
  initial #0.001 alive = 1'b1;

  logic [1:0] preset_pin, gear_pin;
  logic [2:0] band_pin;
  always_comb begin
    preset_pin = handed ? preset : HOLD_PRESET;
    gear_pin   = handed ? gear : HOLD_GEAR;
    band_pin   = (handed || FORCE_BAND < 0) ? band : 3'(FORCE_BAND);
  end

  assign o = alive ? {preset_pin, gear_pin, band_pin, icp, div, lock, lol, range_err, done} : '0;

  // progress in the run's log
  always @(preset or gear or band or lock or lol or range_err or div or done)
    if (alive) begin
      $display("ctrl_cosim: t = %0.0f ps preset %b gear %b band %0d lock %b lol %b range_err %b div %b done %b",
               $realtime * 1000, preset, gear, band, lock, lol, range_err, div, done);
      $fflush;
    end

  int clk_count = 0;
  always @(posedge clk_ctl) begin
    clk_count <= clk_count + 1;
    if (clk_count % 16 == 0) begin
      $display("ctrl_cosim: t = %0.0f ps, %0d clk_ctl cycles", $realtime * 1000, clk_count);
      $fflush;
    end
  end

endmodule
