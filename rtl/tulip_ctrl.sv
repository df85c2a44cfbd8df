// tulip-drive enable decoder

module tulip_ctrl (
  input  logic en,
  input  logic hp,
  output logic on,
  output logic on_n,
  output logic b_on,
  output logic b_on_n
);

  // Pre-driver and segment A
  assign on   = en;
  assign on_n = ~en;

  // Segment B, HP mode only
  assign b_on   = en & hp;
  assign b_on_n = ~(en & hp);

endmodule
