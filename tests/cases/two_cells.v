// Pins are listed in the kit Verilog order (Y first), not the SPICE order
module two_cells(pd, trim, sel_n);
  input pd;
  wire pd;
  input [1:0] trim;
  wire [1:0] trim;
  output sel_n;
  wire sel_n;
  wire trim_bar;
  sky130_fd_sc_hd__inv_1 _0_ (
    .Y(trim_bar),
    .A(trim[1])
  );
  sky130_fd_sc_hd__nand2_1 _1_ (
    .Y(sel_n),
    .A(pd),
    .B(trim_bar)
  );
endmodule
