// Sign history, lock and loss of lock

module megdel_lock #(
  parameter int RUN_BITS = 7
) (
  input  logic                clk_ctl,
  input  logic                rst_n,
  input  logic                active,
  input  logic                track,
  input  logic                clear,
  input  logic                clear_run,
  input  logic                mask_loss,
  input  logic                up,
  input  logic                dn,
  input  logic                too_long,
  input  logic                too_short,
  output logic                reversal,
  output logic                repeat_sign,
  output logic                sign_up,
  output logic [RUN_BITS-1:0] run_next,
  output logic                run_step,
  output logic                harmonic_long,
  output logic                harmonic_short,
  output logic                loss,
  output logic                lock_declared,
  output logic                lock,
  output logic                lol
);

  // 8 reference cycles: a lone sampler upset never restarts the loop
  localparam int HARMONIC_RUN = 4;
  // one period of the transistor loop's dither (10 to 18 reference cycles)
  localparam int LOCK_REVERSALS = 2;
  // far above any run of a healthy loop at delta/sigma 0.13 to 0.58
  localparam int LOSS_RUN = 64;
  // 16 reference cycles, beyond the transistor loop's longest half dither (9)
  localparam int BOOST_RUN = 8;
  // a further step every 4 reference cycles of the same sign
  localparam int BOOST_STEP = 2;

  localparam logic [RUN_BITS-1:0] RUN_FULL = '1;

  logic                have_sign;
  logic                last_up;
  logic [RUN_BITS-1:0] run;
  logic [2:0]          long_run;
  logic [2:0]          short_run;
  logic [2:0]          long_run_next;
  logic [2:0]          short_run_next;
  logic [2:0]          reversals;
  logic                valid;

  // follow the sampled sign
  always_comb begin
    valid    = active && (up || dn);
    reversal    = valid && have_sign && (up != last_up);
    repeat_sign = valid && have_sign && (up == last_up);
    sign_up  = valid ? up : last_up;
    if (!valid)
      run_next = run;
    else if (reversal || !have_sign)
      run_next = 1;
    else if (run == RUN_FULL)
      run_next = run;
    else
      run_next = run + 1'b1;
  end

  // count harmonic samples in a row
  always_comb begin
    long_run_next  = (active && too_long)  ? ((long_run == 3'd7)  ? long_run  : long_run + 3'd1)  : 3'd0;
    short_run_next = (active && too_short) ? ((short_run == 3'd7) ? short_run : short_run + 3'd1) : 3'd0;
    harmonic_long  = long_run_next >= 3'(HARMONIC_RUN);
    harmonic_short = short_run_next >= 3'(HARMONIC_RUN);
  end

  // judge lock in track
  always_comb begin
    run_step      = repeat_sign && run_next >= RUN_BITS'(BOOST_RUN)
                    && (run_next - RUN_BITS'(BOOST_RUN)) % RUN_BITS'(BOOST_STEP) == '0;
    loss          = track && !mask_loss && repeat_sign && run_next >= RUN_BITS'(LOSS_RUN);
    lock_declared = track && !lock && !clear && !too_long && !too_short
                    && reversal && reversals == 3'(LOCK_REVERSALS - 1);
  end

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      have_sign <= 1'b0;
      last_up   <= 1'b0;
      run       <= '0;
      long_run  <= 3'd0;
      short_run <= 3'd0;
    end else if (clear) begin
      have_sign <= 1'b0;
      run       <= '0;
      long_run  <= 3'd0;
      short_run <= 3'd0;
    end else begin
      have_sign <= have_sign | valid;
      last_up   <= sign_up;
      run       <= clear_run ? '0 : run_next;
      long_run  <= long_run_next;
      short_run <= short_run_next;
    end
  end

  // A long one-sided run or a harmonic bit restarts the reversal count, so lock
  // is declared only on a loop that dithers about its lock point.
  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      reversals <= 3'd0;
    end else if (!track || clear || lock) begin
      reversals <= 3'd0;
    end else if (too_long || too_short || (repeat_sign && run_next >= RUN_BITS'(BOOST_RUN))) begin
      reversals <= 3'd0;
    end else if (reversal) begin
      reversals <= reversals + 3'd1;
    end
  end

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      lock <= 1'b0;
      lol  <= 1'b1;
    end else if (clear || loss) begin
      lock <= 1'b0;
      lol  <= 1'b1;
    end else if (lock_declared) begin
      lock <= 1'b1;
      lol  <= 1'b0;
    end
  end

endmodule
