// tulip_ctrl with b_on left undriven

module tulip_ctrl (
  input  logic en,
  input  logic hp,
  output logic on,
  output logic on_n,
  output tri   b_on,
  output logic b_on_n
);

  assign on     = en;
  assign on_n   = ~en;
  assign b_on_n = ~(en & hp);

endmodule
