// One tsense macro at a top level, for the abstract view's read test
module abstract_top (
    inout  wire vdd,
    inout  wire vss,
    output wire clk_ptat,
    output wire clk_flat
);
  tsense sensor (
      .vdd(vdd),
      .vss(vss),
      .clk_ptat(clk_ptat),
      .clk_flat(clk_flat)
  );
endmodule
