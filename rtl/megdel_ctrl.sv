// Megdel control logic

module megdel_ctrl #(
  parameter logic [3:0] BAND_RESET = 4'b0000,
  parameter logic [2:0] TEST_RESET = 3'b000
) (
  input  logic       clk_ctl,
  input  logic       rst_n,
  input  logic       lost,
  input  logic       su,
  input  logic       sd,
  input  logic       shl,
  input  logic       shs,
  input  logic       host_clk,
  input  logic       host_we,
  input  logic [2:0] host_addr,
  input  logic [7:0] host_wdata,
  output logic [7:0] host_rdata,
  output logic [1:0] preset,
  output logic [1:0] gear,
  output logic [2:0] band,
  output logic [1:0] icp,
  output logic [1:0] div,
  output logic       lock,
  output logic       lol,
  output logic       range_err
);

  localparam int RUN_BITS = 7;

  logic                ctl_rst_n;
  logic                loop_rst_n;
  logic                host_rst_n;
  logic                up;
  logic                dn;
  logic                too_long;
  logic                too_short;
  logic                force_band;
  logic [2:0]          forced_band;
  logic [2:0]          test;
  logic [3:0]          state;
  logic                search_start;
  logic                search_finish;
  logic                active;
  logic                track;
  logic                clear;
  logic                clear_run;
  logic                reversal;
  logic                repeat_sign;
  logic                run_step;
  logic                sign_up;
  logic [RUN_BITS-1:0] run_next;
  logic                harmonic_long;
  logic                harmonic_short;
  logic                loss;
  logic                lock_declared;

  // reset domains: registers on rst_n alone, the loop on rst_n or `lost`
  megdel_reset_sync ctl_reset (
    .clk(clk_ctl), .arst_n(rst_n), .rst_n(ctl_rst_n)
  );

  megdel_reset_sync loop_reset (
    .clk(clk_ctl), .arst_n(rst_n & ~lost), .rst_n(loop_rst_n)
  );

  megdel_reset_sync host_reset (
    .clk(host_clk), .arst_n(rst_n), .rst_n(host_rst_n)
  );

  megdel_capture capture (
    .clk_ctl, .rst_n(loop_rst_n),
    .su, .sd, .shl, .shs,
    .up, .dn, .too_long, .too_short
  );

  megdel_search search (
    .clk_ctl, .rst_n(loop_rst_n),
    .start(search_start), .force_band, .forced_band,
    .up, .dn, .too_long, .too_short,
    .finish(search_finish), .band
  );

  megdel_lock #(.RUN_BITS(RUN_BITS)) lock_detect (
    .clk_ctl, .rst_n(loop_rst_n),
    .active, .track, .clear, .clear_run, .mask_loss(test[1]),
    .up, .dn, .too_long, .too_short,
    .reversal, .repeat_sign, .sign_up, .run_next, .run_step,
    .harmonic_long, .harmonic_short, .loss, .lock_declared,
    .lock, .lol
  );

  megdel_sequencer #(.RUN_BITS(RUN_BITS)) sequencer (
    .clk_ctl, .rst_n(loop_rst_n),
    .force_band, .hold_track(test[0]), .release_present(test[2]), .band,
    .search_finish, .reversal, .repeat_sign, .run_step, .sign_up, .run_next,
    .harmonic_long, .harmonic_short, .loss, .lock_declared,
    .state, .preset, .gear, .search_start, .active, .track, .clear, .clear_run,
    .range_err
  );

  megdel_regs #(.BAND_RESET(BAND_RESET), .TEST_RESET(TEST_RESET)) regs (
    .host_clk, .host_rst_n, .host_we, .host_addr, .host_wdata, .host_rdata, .lost,
    .clk_ctl, .ctl_rst_n, .lock, .lol, .range_err, .state, .band,
    .force_band, .forced_band, .icp, .div, .test
  );

endmodule
