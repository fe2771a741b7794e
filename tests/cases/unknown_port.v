module unknown_port(pd, en);
  input pd;
  output en;
  sky130_fd_sc_hd__inv_1 _0_ (
    .A(pd),
    .Z(en)
  );
endmodule
