// Behavioural loop sequencer: a bench stand-in for the control logic until the
// control RTL exists (next issue). It is NOT the product's logic and is not
// synthesised; the loop benches run it inside ngspice through d_cosim (Icarus).
//
// It makes the sequence of architecture.md "Control logic" that the loop bench
// needs, clocked by clk_ctl (tap2 / 2) like the real logic:
//   reset (rst high: rst_n low or cklos's lost) -> preset v_fast (asynchronous)
//   -> N_FAST clk_ctl cycles at v_fast -> N_MID cycles at v_mid (the band is
//   set by the bench from the search rule applied to D(v_mid) per band, so the
//   search itself is not run here) -> release with gear 32 -> one gear down at
//   each sign reversal seen in the sampled up/dn -> tracking (gear 1).
// Lock: both signs seen in each of two successive windows of 4 clk_ctl cycles
// in tracking. Loss of lock: one sign for more than LOL_RUN samples in
// tracking drops lock and restarts the ladder at gear 8 (second review case 1:
// a run far longer than the ladder's walk-back, so random dither never trips it).
//
// Bench steps (not part of the product's logic): after the lock flag it holds
// /1 for WIN1 clk_ctl cycles (the measuring window), then /2 for WIN2 and /4 for
// WIN4 cycles, then raises `done` so the deck can stop.
// d_cosim maps its vectors MSB first: the deck lists [rst sd su clk] and
// [preset1 preset0 gear1 gear0 lock div1 div0 done].
`timescale 1ns/1ps
module seq_beh (input [3:0] i, output [7:0] o);
  wire clk = i[0];
  wire su  = i[1];
  wire sd  = i[2];
  wire rst = i[3];

  localparam N_FAST = 8, N_MID = 3, LOL_RUN = 64;
  localparam WIN1 = 18, WIN2 = 3, WIN4 = 4;
  localparam S_FAST = 3'd0, S_MID = 3'd1, S_LADDER = 3'd2, S_TRACK = 3'd3;

  reg [2:0] state = S_FAST;
  reg [1:0] preset = 2'b01;
  reg [1:0] gear = 2'b11;
  reg [1:0] div = 2'b00;
  reg       done = 1'b0;
  reg [7:0] wcyc = 0;
  reg       lock = 1'b0;
  reg [7:0] cnt = 0;
  reg       last_sign = 1'b0;   // 1 = up (line too fast)
  reg       have_sign = 1'b0;
  reg [1:0] seen_w = 2'b00;     // {up seen, dn seen} in the current window
  reg [2:0] wcnt = 0;
  reg       good_w = 1'b0;      // previous window had both signs
  reg [7:0] run = 0;

  always @(posedge clk or posedge rst) begin
    if (rst) begin
      state <= S_FAST; preset <= 2'b01; gear <= 2'b11; lock <= 1'b0;
      cnt <= 0; have_sign <= 1'b0; seen_w <= 2'b00; wcnt <= 0; good_w <= 1'b0; run <= 0;
      div <= 2'b00; done <= 1'b0; wcyc <= 0;
    end else begin
      // bench steps through the divide ratios once locked
      if (lock && !done) begin
        wcyc <= wcyc + 1;
        if (wcyc == WIN1 - 1) div <= 2'b01;
        if (wcyc == WIN1 + WIN2 - 1) div <= 2'b10;
        if (wcyc == WIN1 + WIN2 + WIN4 - 1) done <= 1'b1;
      end
      case (state)
        S_FAST: begin
          preset <= 2'b01;
          if (cnt == N_FAST - 1) begin state <= S_MID; cnt <= 0; preset <= 2'b10; end
          else cnt <= cnt + 1;
        end
        S_MID: begin
          if (cnt == N_MID - 1) begin
            state <= S_LADDER; cnt <= 0; preset <= 2'b00; gear <= 2'b11; have_sign <= 1'b0;
          end else cnt <= cnt + 1;
        end
        S_LADDER, S_TRACK: begin
          if (su ^ sd) begin
            // a reversal of the sampled sign steps the gear down
            if (have_sign && (su != last_sign) && gear != 2'b00) begin
              gear <= gear - 1;
              if (gear == 2'b01) state <= S_TRACK;
            end
            // one-sided run in tracking: loss of lock, ladder again from gear 8
            if (have_sign && su == last_sign) run <= (run == 8'hff) ? run : run + 1;
            else run <= 0;
            last_sign <= su; have_sign <= 1'b1;
          end
          if (state == S_TRACK) begin
            seen_w <= seen_w | {su & ~sd, sd & ~su};
            if (wcnt == 3'd3) begin
              wcnt <= 0;
              good_w <= &(seen_w | {su & ~sd, sd & ~su});
              if (good_w && &(seen_w | {su & ~sd, sd & ~su})) lock <= 1'b1;
              seen_w <= 2'b00;
            end else wcnt <= wcnt + 1;
            if (run > LOL_RUN) begin
              lock <= 1'b0; state <= S_LADDER; gear <= 2'b10; run <= 0; good_w <= 1'b0; wcnt <= 0;
            end
          end
        end
        default: state <= S_FAST;
      endcase
    end
  end
    // d_cosim passes on output changes only: the outputs read 0 until 1 ps, then take their
  // initial values, so the deck sees the power-up preset (v_fast) from the start
  reg alive = 1'b0;
  initial #0.001 alive = 1'b1;
  assign o = alive ? {preset, gear, lock, div, done} : 8'b0;

  // progress lines in the run's log: every 16 clk_ctl cycles, and each change of step
  reg [15:0] ncyc = 0;
  always @(posedge clk) begin
    ncyc <= ncyc + 1;
    if (ncyc[3:0] == 4'd0) begin
      $display("seq_beh: t = %0.0f ps, %0d clk_ctl cycles", $realtime * 1000, ncyc);
      $fflush;
    end
  end
  always @(state or gear or lock or div or done or preset) begin
    $display("seq_beh: t = %0.0f ps state %0d preset %b gear %b lock %b div %b done %b",
             $realtime * 1000, state, preset, gear, lock, div, done);
    $fflush;
  end
endmodule
