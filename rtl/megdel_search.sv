// Band search

module megdel_search (
  input  logic       clk_ctl,
  input  logic       rst_n,
  input  logic       start,
  input  logic       force_band,
  input  logic [2:0] forced_band,
  input  logic       up,
  input  logic       dn,
  input  logic       too_long,
  input  logic       too_short,
  output logic       finish,
  output logic [2:0] band
);

  logic       busy;
  logic [1:0] bit_index;
  logic [1:0] phase;
  logic [1:0] short_votes;
  logic [1:0] long_votes;
  logic       vote_short;
  logic       vote_long;
  logic [1:0] short_total;
  logic [1:0] long_total;
  logic       keep;
  logic [2:0] trial_bit;
  logic [2:0] decided;

  // classify one sample: the harmonic bits override the detector
  always_comb begin
    vote_long  = too_long | (!too_short && dn);
    vote_short = !too_long && (too_short || up);
  end

  // close a step on its third vote
  always_comb begin
    short_total = short_votes + {1'b0, vote_short};
    long_total  = long_votes + {1'b0, vote_long};
    keep        = short_total > long_total;
    trial_bit   = 3'b001 << bit_index;
    decided     = keep ? band : (band & ~trial_bit);
    finish      = busy && !force_band && phase == 2'd3 && bit_index == 2'd0;
  end

  // Each step holds its trial band for one clk_ctl cycle before voting, because
  // the sample captured in that cycle was taken with the previous band.
  always_ff @(posedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      busy        <= 1'b0;
      bit_index   <= 2'd2;
      phase       <= 2'd0;
      short_votes <= 2'd0;
      long_votes  <= 2'd0;
      band        <= 3'b100;
    end else if (force_band) begin
      busy  <= 1'b0;
      band  <= forced_band;
    end else if (start) begin
      busy        <= 1'b1;
      bit_index   <= 2'd2;
      phase       <= 2'd0;
      short_votes <= 2'd0;
      long_votes  <= 2'd0;
      band        <= 3'b100;
    end else if (busy) begin
      if (phase == 2'd0) begin
        phase <= 2'd1;
      end else if (phase != 2'd3) begin
        phase       <= phase + 2'd1;
        short_votes <= short_total;
        long_votes  <= long_total;
      end else begin
        phase       <= 2'd0;
        short_votes <= 2'd0;
        long_votes  <= 2'd0;
        if (bit_index == 2'd0) begin
          busy <= 1'b0;
          band <= decided;
        end else begin
          bit_index <= bit_index - 2'd1;
          band      <= decided | (trial_bit >> 1);
        end
      end
    end
  end

endmodule
