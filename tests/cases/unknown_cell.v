module unknown_cell(pd, en);
  input pd;
  output en;
  nokit__inv_1 _0_ (
    .A(pd),
    .Y(en)
  );
endmodule
