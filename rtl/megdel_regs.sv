// Host register port

module megdel_regs #(
  parameter logic [3:0] BAND_RESET = 4'b0000,
  parameter logic [2:0] TEST_RESET = 3'b000
) (
  input  logic       host_clk,
  input  logic       host_rst_n,
  input  logic       host_we,
  input  logic [2:0] host_addr,
  input  logic [7:0] host_wdata,
  output logic [7:0] host_rdata,
  input  logic       lost,

  input  logic       clk_ctl,
  input  logic       ctl_rst_n,
  input  logic       lock,
  input  logic       lol,
  input  logic       range_err,
  input  logic [3:0] state,
  input  logic [2:0] band,
  output logic       force_band,
  output logic [2:0] forced_band,
  output logic [1:0] icp,
  output logic [1:0] div,
  output logic [2:0] test
);

  localparam logic [2:0] ADDR_BAND   = 3'd0;
  localparam logic [2:0] ADDR_ICP    = 3'd1;
  localparam logic [2:0] ADDR_DIV    = 3'd2;
  localparam logic [2:0] ADDR_TEST   = 3'd3;
  localparam logic [2:0] ADDR_STATUS = 3'd4;

  localparam logic [1:0] ICP_RESET = 2'b01;
  localparam logic [1:0] DIV_RESET = 2'b00;

  localparam int CONFIG_BITS = 11;
  localparam int STATUS_BITS = 10;
  localparam logic [CONFIG_BITS-1:0] CONFIG_RESET = {BAND_RESET, ICP_RESET, DIV_RESET, TEST_RESET};
  localparam logic [2:0] BAND_IN_USE_RESET = BAND_RESET[3] ? BAND_RESET[2:0] : 3'b100;
  localparam logic [STATUS_BITS-1:0] STATUS_RESET = {BAND_IN_USE_RESET, 4'd0, 1'b0, 1'b1, 1'b0};

  logic [3:0]             band_reg;
  logic [1:0]             icp_reg;
  logic [1:0]             div_reg;
  logic [2:0]             test_reg;
  logic [CONFIG_BITS-1:0] config_host;
  logic [CONFIG_BITS-1:0] config_hold;
  logic [CONFIG_BITS-1:0] config_ctl;
  logic                   config_dirty;
  logic                   config_req;
  logic                   config_req_ctl;
  logic                   config_seen;
  logic                   config_ack_host;

  logic [STATUS_BITS-1:0] status_ctl;
  logic [STATUS_BITS-1:0] status_hold;
  logic [STATUS_BITS-1:0] status_host;
  logic                   status_req;
  logic                   status_req_host;
  logic                   status_seen;
  logic                   status_ack_ctl;
  logic                   lost_host;

  // write the host registers
  always_ff @(posedge host_clk or negedge host_rst_n) begin
    if (!host_rst_n) begin
      band_reg <= BAND_RESET;
      icp_reg  <= ICP_RESET;
      div_reg  <= DIV_RESET;
      test_reg <= TEST_RESET;
    end else if (host_we) begin
      case (host_addr)
        ADDR_BAND: band_reg <= host_wdata[3:0];
        ADDR_ICP:  icp_reg  <= host_wdata[1:0];
        ADDR_DIV:  div_reg  <= host_wdata[1:0];
        ADDR_TEST: test_reg <= host_wdata[2:0];
        default: ;
      endcase
    end
  end

  assign config_host = {band_reg, icp_reg, div_reg, test_reg};

  // Hand the whole set across in one request. The hold register stays still
  // from the request toggle until its acknowledge returns, so clk_ctl never
  // samples a bus that is moving.
  always_ff @(posedge host_clk or negedge host_rst_n) begin
    if (!host_rst_n) begin
      config_dirty <= 1'b0;
      config_req   <= 1'b0;
      config_hold  <= CONFIG_RESET;
    end else begin
      if (config_dirty && config_req == config_ack_host) begin
        config_hold  <= config_host;
        config_req   <= ~config_req;
        config_dirty <= host_we;
      end else if (host_we) begin
        config_dirty <= 1'b1;
      end
    end
  end

  megdel_sync config_req_sync (
    .clk(clk_ctl), .rst_n(ctl_rst_n), .d(config_req), .q(config_req_ctl)
  );

  always_ff @(posedge clk_ctl or negedge ctl_rst_n) begin
    if (!ctl_rst_n) begin
      config_seen <= 1'b0;
      config_ctl  <= CONFIG_RESET;
    end else if (config_req_ctl != config_seen) begin
      config_seen <= config_req_ctl;
      config_ctl  <= config_hold;
    end
  end

  megdel_sync config_ack_sync (
    .clk(host_clk), .rst_n(host_rst_n), .d(config_seen), .q(config_ack_host)
  );

  assign {force_band, forced_band, icp, div, test} = config_ctl;

  // send status snapshots back the same way
  assign status_ctl = {band, state, range_err, lol, lock};

  always_ff @(posedge clk_ctl or negedge ctl_rst_n) begin
    if (!ctl_rst_n) begin
      status_req  <= 1'b0;
      status_hold <= STATUS_RESET;
    end else if (status_req == status_ack_ctl) begin
      status_req  <= ~status_req;
      status_hold <= status_ctl;
    end
  end

  megdel_sync status_req_sync (
    .clk(host_clk), .rst_n(host_rst_n), .d(status_req), .q(status_req_host)
  );

  always_ff @(posedge host_clk or negedge host_rst_n) begin
    if (!host_rst_n) begin
      status_seen <= 1'b0;
      status_host <= STATUS_RESET;
    end else if (status_req_host != status_seen) begin
      status_seen <= status_req_host;
      status_host <= status_hold;
    end
  end

  megdel_sync status_ack_sync (
    .clk(clk_ctl), .rst_n(ctl_rst_n), .d(status_seen), .q(status_ack_ctl)
  );

  // With the reference gone clk_ctl stops and no snapshot comes, so the host
  // side shows lock dropped from its own copy of `lost`.
  megdel_sync lost_sync (
    .clk(host_clk), .rst_n(host_rst_n), .d(lost), .q(lost_host)
  );

  // read back
  logic [2:0] band_in_use;
  logic [3:0] state_host;
  logic       range_err_host;
  logic       lol_host;
  logic       lock_host;
  logic       force_host;

  assign {band_in_use, state_host, range_err_host, lol_host, lock_host} = status_host;
  assign force_host = band_reg[3];

  always_comb begin
    case (host_addr)
      ADDR_BAND:   host_rdata = {4'd0, force_host, band_in_use};
      ADDR_ICP:    host_rdata = {6'd0, icp_reg};
      ADDR_DIV:    host_rdata = {6'd0, div_reg};
      ADDR_TEST:   host_rdata = {5'd0, test_reg};
      ADDR_STATUS: host_rdata = {1'b0, state_host, range_err_host, lol_host | lost_host,
                                 lock_host & ~lost_host};
      default:     host_rdata = 8'd0;
    endcase
  end

endmodule
