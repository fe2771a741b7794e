module open_port(pd, trim, en);
  input pd;
  input trim;
  output en;
  sky130_fd_sc_hd__nand2_1 _0_ (
    .A(pd),
    .Y(en)
  );
endmodule
