`timescale 1ns/1ps

module arq_pg_dcvspg_1_tb;
  reg a, a_n, b, b_n;
  wire g, g_n, p, p_n;
  wire miswired_g, miswired_g_n, miswired_p, miswired_p_n;
  integer state, cases, failures;
  reg [3:0] expected;

  arq_pg_dcvspg_1 dut (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .G(g), .G_N(g_n), .P(p), .P_N(p_n));
  // complement rail tied to the true rail
  arq_pg_dcvspg_1 miswired (.A(a), .A_N(a), .B(b), .B_N(b_n),
                            .G(miswired_g), .G_N(miswired_g_n), .P(miswired_p), .P_N(miswired_p_n));

  task check(input [3:0] got, input [3:0] want, input [8*12-1:0] what);
    begin
      cases = cases + 1;
      if (got !== want) begin
        failures = failures + 1;
        $display("FAIL %0s A=%b A_N=%b B=%b B_N=%b: G G_N P P_N = %b, expected %b",
                 what, a, a_n, b, b_n, got, want);
      end
    end
  endtask

  initial begin
    cases = 0;
    failures = 0;

    // every rail state
    for (state = 0; state < 16; state = state + 1) begin
      {a, a_n, b, b_n} = state;
      #1;
      if (a !== a_n && b !== b_n)
        expected = {a & b, ~(a & b), a ^ b, ~(a ^ b)};
      else
        expected = 4'bxxxx;
      check({g, g_n, p, p_n}, expected, "model");
      check({miswired_g, miswired_g_n, miswired_p, miswired_p_n}, 4'bxxxx, "miswired");
    end

    // unknown rails
    {a, a_n, b, b_n} = 4'b10x0;
    #1;
    check({g, g_n, p, p_n}, 4'bxxxx, "unknown B");
    {a, a_n, b, b_n} = 4'bz110;
    #1;
    check({g, g_n, p, p_n}, 4'bxxxx, "floating A");

    $display("checked %0d cases, %0d failures", cases, failures);
    $finish;
  end
endmodule
