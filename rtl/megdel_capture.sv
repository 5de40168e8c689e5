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

  // The samplers change about 0.3 ns after clk_ctl rises, so they are taken
  // on the falling edge to keep clear of the hold race at the rising edge.
  always_ff @(negedge clk_ctl or negedge rst_n) begin
    if (!rst_n) begin
      up        <= 1'b0;
      dn        <= 1'b0;
      too_long  <= 1'b0;
      too_short <= 1'b0;
    end else begin
      up        <= su & ~sd;
      dn        <= sd & ~su;
      too_long  <= shl;
      too_short <= shs & ~shl;
    end
  end

endmodule
