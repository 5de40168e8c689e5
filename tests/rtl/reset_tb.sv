// Reset test of the control logic
`timescale 1ns/1ps

module reset_tb;

  logic       clk_ctl = 1'b0;
  logic       host_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       lost = 1'b0;
  logic       su = 1'b0;
  logic       sd = 1'b0;
  logic       shl = 1'b0;
  logic       shs = 1'b0;
  logic       host_we = 1'b0;
  logic [2:0] host_addr = 3'd0;
  logic [7:0] host_wdata = 8'd0;
  logic [7:0] host_rdata;
  logic [1:0] preset;
  logic [1:0] gear;
  logic [2:0] band;
  logic [1:0] icp;
  logic [1:0] div;
  logic       lock;
  logic       lol;
  logic       range_err;

  int checks = 0;
  int unknown = 0;
  int wrong = 0;
  int seed = 7;

  megdel_ctrl dut (.*);

  // clk_ctl at 50 MHz, host clock at 37 MHz
  always #10.0 clk_ctl = ~clk_ctl;
  always #13.5 host_clk = ~host_clk;

  // random detector samples 0.3 ns after clk_ctl rises
  always @(posedge clk_ctl) begin
    #0.3;
    su = $random(seed);
    sd = ~su;
    shl = 1'b0;
    shs = 1'b0;
  end

  task automatic check_known(input string where);
    logic [23:0] outputs;
    outputs = {host_rdata, preset, gear, band, icp, div, lock, lol, range_err};
    checks++;
    if ($isunknown(outputs)) begin
      unknown++;
      $display("reset_tb: unknown output %s at %0t: rdata %b preset %b gear %b band %b icp %b div %b lock %b lol %b range_err %b",
               where, $time, host_rdata, preset, gear, band, icp, div, lock, lol, range_err);
    end
  endtask

  task automatic expect_value(input string what, input logic [7:0] got, input logic [7:0] want);
    checks++;
    if (got !== want) begin
      wrong++;
      $display("reset_tb: %s is %b, expected %b at %0t", what, got, want, $time);
    end
  endtask

  task automatic check_reset_values(input string where);
    check_known(where);
    expect_value({where, ": preset"}, {6'd0, preset}, 8'b01);
    expect_value({where, ": lock"}, {7'd0, lock}, 8'd0);
    expect_value({where, ": lol"}, {7'd0, lol}, 8'd1);
    expect_value({where, ": range_err"}, {7'd0, range_err}, 8'd0);
  endtask

  task automatic host_write(input logic [2:0] addr, input logic [7:0] data);
    @(negedge host_clk);
    host_addr = addr;
    host_wdata = data;
    host_we = 1'b1;
    @(negedge host_clk);
    host_we = 1'b0;
  endtask

  task automatic read_all(input string where);
    for (int addr = 0; addr < 8; addr++) begin
      @(negedge host_clk);
      host_addr = addr[2:0];
      #1;
      check_known($sformatf("%s, address %0d", where, addr));
    end
  endtask

  initial begin
    // Fall from 1 after time 0, because a variable's initial value makes no
    // edge for the asynchronous resets.
    $display("reset_tb: rst_n asserted before any clock edge");
    #0.1;
    rst_n = 1'b0;
    #0.5;
    check_reset_values("in reset, no clock edge yet");
    expect_value("icp", {6'd0, icp}, 8'b01);
    expect_value("div", {6'd0, div}, 8'b00);
    read_all("in reset");

    $display("reset_tb: release and run 200 clk_ctl cycles");
    @(negedge clk_ctl);
    rst_n = 1'b1;
    repeat (200) begin
      @(negedge clk_ctl);
      check_known("running");
    end
    read_all("running");

    $display("reset_tb: write ICP, DIV, TEST and a forced band");
    host_write(3'd1, 8'h03);
    host_write(3'd2, 8'h02);
    host_write(3'd3, 8'h02);
    host_write(3'd0, 8'h0d);
    repeat (20) @(negedge clk_ctl);
    expect_value("icp after write", {6'd0, icp}, 8'b11);
    expect_value("div after write", {6'd0, div}, 8'b10);
    expect_value("band after forcing", {5'd0, band}, 8'd5);

    $display("reset_tb: `lost` asserted");
    lost = 1'b1;
    #0.5;
    check_reset_values("lost");
    expect_value("div kept through lost", {6'd0, div}, 8'b10);
    expect_value("icp kept through lost", {6'd0, icp}, 8'b11);
    read_all("lost");
    repeat (10) @(negedge clk_ctl);
    lost = 1'b0;
    repeat (50) begin
      @(negedge clk_ctl);
      check_known("after lost");
    end

    $display("reset_tb: rst_n again in mid-run");
    #3.3;
    rst_n = 1'b0;
    #0.5;
    check_reset_values("second reset");
    expect_value("div after rst_n", {6'd0, div}, 8'b00);
    expect_value("icp after rst_n", {6'd0, icp}, 8'b01);
    read_all("second reset");
    @(negedge clk_ctl);
    rst_n = 1'b1;
    repeat (50) begin
      @(negedge clk_ctl);
      check_known("after second reset");
    end

    $display("reset_tb: %0d checks, %0d unknown, %0d wrong", checks, unknown, wrong);
    if (unknown == 0 && wrong == 0) begin
      $display("reset_tb: PASS");
      $finish;
    end
    $display("reset_tb: FAIL");
    $fatal(1);
  end

endmodule
