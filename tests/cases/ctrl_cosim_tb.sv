// ctrl_cosim test harness

`timescale 1ns/1ps
module ctrl_cosim_tb;
  logic [5:0]  i;
  logic [14:0] o;
  logic        clk_ctl = 1'b0;
  int          edges = 0;

  ctrl_cosim #(.FORCE_BAND(3), .TEST(3'b100), .HANDOVER(1'b1), .HOLD_PRESET(2'b10),
               .HOLD_GEAR(2'b11), .WIN1(6), .WIN2(0), .WIN4(2)) dut (.i, .o);

  // clk_ctl at 75 MHz, and a detector that reverses every two samples
  always #6.667 clk_ctl = ~clk_ctl;
  always @(posedge clk_ctl) edges <= edges + 1;
  assign i = {1'b0, 1'b0, 1'b0, edges[1], ~edges[1], clk_ctl};

  // report every change of the pins
  always @(o)
    $display("pins t=%0d preset=%b gear=%b band=%0d div=%b lock=%b done=%b",
             int'($realtime), o[14:13], o[12:11], o[10:8], o[5:4], o[3], o[0]);

  initial begin
    #3000;
    $display("end t=%0d", int'($realtime));
    $finish;
  end
endmodule
