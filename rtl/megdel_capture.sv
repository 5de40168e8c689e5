// Sampler capture

module megdel_capture (
  input  logic clk_ctl,
  input  logic rst_n,
  input  logic su,
  input  logic sd,
  input  logic shl,
  input  logic shs,
  output logic up,
  output logic dn,
  output logic too_long,
  output logic too_short
);

  // su and sd set together: below 50 % duty, with D between d*T and (1 - d)*T
  // after a tap0 edge (or one period later), tap0 falls before tap8 rises and
  // each detector output wins its own edge. Below 1.33 T (shl clear) the line
  // is too short; above it, too long.
  logic both;

  always_comb begin
    both = su & sd;
  end

  // The samplers change about 0.3 ns after clk_ctl rises, so they are taken
  // on the falling edge to keep clear of the hold race at the rising edge.
  always_ff @(negedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      up        <= 1'b0;
      dn        <= 1'b0;
      too_long  <= 1'b0;
      too_short <= 1'b0;
    end else begin
      up        <= (su & ~sd) | (both & ~shl);
      dn        <= (sd & ~su) | (both & shl);
      too_long  <= shl;
      too_short <= shs & ~shl;
    end
  end

endmodule
