module tie_cells(trim, en, sel_n);
  input trim;
  output en;
  output [1:0] sel_n;
  wire one;
  wire sel_n_1;
  sky130_fd_sc_hd__conb_1 _0_ (
    .HI(one)
  );
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(one),
    .B(trim),
    .Y(sel_n[0])
  );
  sky130_fd_sc_hd__nor2_1 _2_ (
    .A(1'b0),
    .B(trim),
    .Y(sel_n_1)
  );
  sky130_fd_sc_hd__buf_1 _3_ (
    .A(1'b1),
    .X(en)
  );
  assign sel_n[1] = sel_n_1;
endmodule
