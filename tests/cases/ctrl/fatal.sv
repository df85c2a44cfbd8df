// tulip_ctrl that stops the simulation at once

module tulip_ctrl (
  input  logic en,
  input  logic hp,
  output logic on,
  output logic on_n,
  output logic b_on,
  output logic b_on_n
);

  initial $fatal(1, "stopped on purpose");

endmodule
