module chorus_ctrl(pd, trim, en, en_n, sel_n);
  input pd;
  input [4:0] trim;
  output en;
  output en_n;
  output [31:0] sel_n;
  sky130_fd_sc_hd__inv_1 _0_ (
    .A(pd),
    .Y(en)
  );
endmodule
