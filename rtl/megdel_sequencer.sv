// Start-up sequencer and gear ladder

module megdel_sequencer #(
  parameter int RUN_BITS = 7
) (
  input  logic                clk_ctl,
  input  logic                rst_n,
  input  logic                force_band,
  input  logic                hold_track,
  input  logic                release_present,
  input  logic [2:0]          band,
  input  logic                search_finish,
  input  logic                reversal,
  input  logic                repeat_sign,
  input  logic                run_step,
  input  logic                sign_up,
  input  logic [RUN_BITS-1:0] run_next,
  input  logic                harmonic_long,
  input  logic                harmonic_short,
  input  logic                loss,
  input  logic                lock_declared,
  output logic [3:0]          state,
  output logic [1:0]          preset,
  output logic [1:0]          gear,
  output logic                search_start,
  output logic                active,
  output logic                track,
  output logic                clear,
  output logic                clear_run,
  output logic                range_err
);

  localparam logic [3:0] FAST    = 4'd0;
  localparam logic [3:0] MID     = 4'd1;
  localparam logic [3:0] SEARCH  = 4'd2;
  localparam logic [3:0] ACQUIRE = 4'd3;
  localparam logic [3:0] TRACK   = 4'd4;

  localparam logic [1:0] PUMP_RUNS = 2'b00;
  localparam logic [1:0] TO_FAST   = 2'b01;
  localparam logic [1:0] TO_MID    = 2'b10;

  localparam logic [1:0] GEAR_32    = 2'b11;
  localparam logic [1:0] GEAR_8     = 2'b10;
  localparam logic [1:0] GEAR_2     = 2'b01;
  localparam logic [1:0] GEAR_TRACK = 2'b00;

  // 16 reference cycles: the preset slews vctrl from 0 V to v_fast
  localparam int FAST_CYCLES = 8;
  // 12 reference cycles for vctrl to settle at v_mid
  localparam int MID_CYCLES = 6;
  // 96 reference cycles, just above the longest legal acquisition (90)
  localparam int STALL_RUN = 48;
  // 128 reference cycles at gear 8 or below
  localparam int ACQUIRE_RUN = 64;
  // gear 8 at most while locked; gear 32 would overshoot by more than the lock window
  localparam logic [1:0] BOOST_TOP = GEAR_8;

  logic [3:0] count;
  logic       settling;
  logic       release_seen;
  logic       release_now;
  logic       stall;
  logic       acquire_fail;
  logic       restart;
  logic       above_range;
  logic       below_range;
  logic       boost;
  logic       mid_done;

  // The first sample after a release was taken with the codes before it, so
  // the ladder and the lock rules ignore it.
  always_comb begin
    active = (state == ACQUIRE || state == TRACK) && !settling;
    track  = state == TRACK && !settling;
  end

  // release from the present vctrl when force and TEST[2] become set together
  always_comb begin
    release_now = force_band && release_present && !release_seen;
  end

  // shs is legal while gear 32 walks band 7 up from v_mid at the bottom of the
  // range, so it restarts the loop from tracking only.
  //
  // The logic sees every second reference cycle only, so a two-cycle limit
  // cycle about the lock point at gear 32 can read as one sign forever. Step
  // down after the longest legal acquisition rather than restart into the same
  // state.
  always_comb begin
    stall        = state == ACQUIRE && gear == GEAR_32 && repeat_sign
                   && run_next >= RUN_BITS'(STALL_RUN);
    acquire_fail = state == ACQUIRE && gear != GEAR_32 && repeat_sign
                   && run_next >= RUN_BITS'(ACQUIRE_RUN);
    restart      = active && (acquire_fail || harmonic_long || (track && harmonic_short));
    above_range  = band == 3'd0 && (harmonic_long || (acquire_fail && !sign_up));
    below_range  = band == 3'd7 && ((track && harmonic_short) || acquire_fail);
  end

  always_comb begin
    boost = track && !hold_track && run_step && gear != BOOST_TOP;
  end

  always_comb begin
    mid_done     = state == MID && count == 4'(MID_CYCLES - 1);
    search_start = mid_done && !force_band && !release_now;
    clear        = release_now || restart;
    clear_run    = loss || stall;
  end

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      release_seen <= 1'b0;
      settling     <= 1'b0;
    end else begin
      release_seen <= force_band && release_present;
      settling     <= preset != PUMP_RUNS || release_now;
    end
  end

  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      state  <= FAST;
      preset <= TO_FAST;
      gear   <= GEAR_32;
      count  <= 4'd0;
    end else if (release_now) begin
      state  <= hold_track ? TRACK : ACQUIRE;
      preset <= PUMP_RUNS;
      gear   <= hold_track ? GEAR_TRACK : GEAR_32;
      count  <= 4'd0;
    end else if (restart) begin
      state  <= FAST;
      preset <= TO_FAST;
      gear   <= GEAR_32;
      count  <= 4'd0;
    end else begin
      case (state)
        FAST: begin
          if (count == 4'(FAST_CYCLES - 1)) begin
            state  <= MID;
            preset <= TO_MID;
            count  <= 4'd0;
          end else begin
            count <= count + 4'd1;
          end
        end

        MID: begin
          if (mid_done) begin
            state  <= force_band ? ACQUIRE : SEARCH;
            preset <= force_band ? PUMP_RUNS : TO_MID;
            gear   <= GEAR_32;
            count  <= 4'd0;
          end else begin
            count <= count + 4'd1;
          end
        end

        SEARCH: begin
          if (force_band || search_finish) begin
            state  <= ACQUIRE;
            preset <= PUMP_RUNS;
            gear   <= GEAR_32;
          end
        end

        ACQUIRE: begin
          if (reversal || stall) begin
            if (gear == GEAR_2) state <= TRACK;
            gear <= gear - 2'd1;
          end
        end

        TRACK: begin
          if (loss) begin
            state <= ACQUIRE;
            gear  <= GEAR_8;
          end else if (reversal && gear != GEAR_TRACK) begin
            gear <= gear - 2'd1;
          end else if (boost) begin
            gear <= gear + 2'd1;
          end
        end

        default: begin
          state  <= FAST;
          preset <= TO_FAST;
          gear   <= GEAR_32;
          count  <= 4'd0;
        end
      endcase
    end
  end

  // Out of range is reported from the acquisition, never from the search,
  // because band 0 may read too long at v_mid on slow silicon and still lock.
  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      range_err <= 1'b0;
    end else if (lock_declared) begin
      range_err <= 1'b0;
    end else if (restart && (above_range || below_range)) begin
      range_err <= 1'b1;
    end
  end

endmodule
