`timescale 1ns/1ps

module arq_sum_dcvspg_1_tb;
  reg a, a_n, b, b_n, c, c_n;
  wire s, s_n;
  wire miswired_s, miswired_s_n;
  integer state, cases, failures;
  reg [1:0] expected;

  arq_sum_dcvspg_1 dut (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .C(c), .C_N(c_n), .S(s), .S_N(s_n));
  // complement rail tied to the true rail
  arq_sum_dcvspg_1 miswired (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .C(c), .C_N(c),
                             .S(miswired_s), .S_N(miswired_s_n));

  task check(input [1:0] got, input [1:0] want, input [8*12-1:0] what);
    begin
      cases = cases + 1;
      if (got !== want) begin
        failures = failures + 1;
        $display("FAIL %0s A=%b A_N=%b B=%b B_N=%b C=%b C_N=%b: S S_N = %b, expected %b",
                 what, a, a_n, b, b_n, c, c_n, got, want);
      end
    end
  endtask

  initial begin
    cases = 0;
    failures = 0;

    // every rail state
    for (state = 0; state < 64; state = state + 1) begin
      {a, a_n, b, b_n, c, c_n} = state;
      #1;
      if (a !== a_n && b !== b_n && c !== c_n)
        expected = {a ^ b ^ c, ~(a ^ b ^ c)};
      else
        expected = 2'bxx;
      check({s, s_n}, expected, "model");
      check({miswired_s, miswired_s_n}, 2'bxx, "miswired");
    end

    // unknown rails
    {a, a_n, b, b_n, c, c_n} = 6'b10x001;
    #1;
    check({s, s_n}, 2'bxx, "unknown B");
    {a, a_n, b, b_n, c, c_n} = 6'b1001z1;
    #1;
    check({s, s_n}, 2'bxx, "floating C");

    $display("checked %0d cases, %0d failures", cases, failures);
    $finish;
  end
endmodule
