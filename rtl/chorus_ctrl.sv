// Power-down enables and trim tap select for the chorus-node conveyor

module chorus_ctrl (
  input  logic        pd,
  input  logic [4:0]  trim,
  output logic        en,
  output logic        en_n,
  output logic [31:0] sel_n
);

  // The predecoded lines are kept so that mapping builds one NAND2 per tap
  // behind twelve predecode gates, which the synthesis script then sizes for
  // their fanout. Without keep, ABC folds them into wide, unevenly sized gates.
  (* keep *) logic [3:0] low_hot;
  (* keep *) logic [7:0] high_hot;

  // Enables
  assign en   = ~pd;
  assign en_n = pd;

  // Tap select, independent of pd
  always_comb begin
    for (int code = 0; code < 4; code++)
      low_hot[code] = (trim[1:0] == 2'(code));

    for (int code = 0; code < 8; code++)
      high_hot[code] = (trim[4:2] == 3'(code));

    for (int tap = 0; tap < 32; tap++)
      sel_n[tap] = ~(low_hot[tap % 4] & high_hot[tap / 4]);
  end

endmodule
