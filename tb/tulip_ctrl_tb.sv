// tulip_ctrl testbench

`timescale 1ns / 1ps

module tulip_ctrl_tb;

  logic en, hp;
  logic on, on_n, b_on, b_on_n;
  int checks = 0;
  int failures = 0;

  tulip_ctrl dut (
    .en(en),
    .hp(hp),
    .on(on),
    .on_n(on_n),
    .b_on(b_on),
    .b_on_n(b_on_n)
  );

  // Truth table as {on, on_n, b_on, b_on_n} for each {en, hp}
  function automatic logic [3:0] expected(input logic [1:0] pattern);
    case (pattern)
      2'b00: return 4'b0101;
      2'b01: return 4'b0101;
      2'b10: return 4'b1001;
      2'b11: return 4'b1010;
      default: return 4'bxxxx;
    endcase
  endfunction

  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  // Count one check and report it if it fails
  task automatic check(input string phase, input string what, input bit pass);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %s: %s with en=%b hp=%b (on=%b on_n=%b b_on=%b b_on_n=%b)",
               phase, what, en, hp, on, on_n, b_on, b_on_n);
    end
  endtask

  // Check every output once the inputs are known
  task automatic check_outputs(input string phase);
    logic [3:0] outputs;
    logic [3:0] reference;
    string names[4] = '{"on", "on_n", "b_on", "b_on_n"};

    outputs = {on, on_n, b_on, b_on_n};
    reference = expected({en, hp});
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      check(phase, {names[3 - bit_index], " is known"}, known(outputs[bit_index]));
      check(phase, {names[3 - bit_index], " matches the truth table"}, outputs[bit_index] === reference[bit_index]);
    end
    check(phase, "on_n is the complement of on", known(on) && known(on_n) && on !== on_n);
    check(phase, "b_on_n is the complement of b_on", known(b_on) && known(b_on_n) && b_on !== b_on_n);
  endtask

  initial begin
    logic [1:0] unknown;

    // Reset test: inputs leave x or z one at a time, in both orders
    $display("tulip_ctrl_tb: reset test");
    for (int start = 0; start < 2; start++) begin
      unknown = start == 0 ? 2'bxx : 2'bzz;
      for (int pattern = 0; pattern < 4; pattern++) begin
        for (int order = 0; order < 2; order++) begin
          {en, hp} = unknown;
          #1;
          if (order == 0) en = pattern[1];
          else hp = pattern[0];
          #1;
          {en, hp} = pattern[1:0];
          #1;
          check_outputs($sformatf("reset from %b, %s first", unknown, order == 0 ? "en" : "hp"));
        end
      end
    end

    // Every input pattern, reached from every other
    $display("tulip_ctrl_tb: truth table");
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        {en, hp} = from[1:0];
        #1;
        {en, hp} = to[1:0];
        #1;
        check_outputs($sformatf("step from %b", from[1:0]));
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("tulip_ctrl_tb: done");
    $finish;
  end

endmodule
