`timescale 1ns/1ps

module arq_drbuf_1_tb;
  reg a, a_n;
  wire q, q_n;
  integer state, cases, failures;
  reg [1:0] expected;

  arq_drbuf_1 dut (.A(a), .A_N(a_n), .Q(q), .Q_N(q_n));

  task check(input [1:0] want, input [8*12-1:0] what);
    begin
      cases = cases + 1;
      if ({q, q_n} !== want) begin
        failures = failures + 1;
        $display("FAIL %0s A=%b A_N=%b: Q Q_N = %b%b, expected %b", what, a, a_n, q, q_n, want);
      end
    end
  endtask

  initial begin
    cases = 0;
    failures = 0;

    // every rail state
    for (state = 0; state < 4; state = state + 1) begin
      {a, a_n} = state;
      #1;
      expected = (a !== a_n) ? {~a_n, ~a} : 2'bxx;
      check(expected, "model");
    end

    // unknown rails
    {a, a_n} = 2'b1x;
    #1;
    check(2'bxx, "unknown A_N");
    {a, a_n} = 2'bz0;
    #1;
    check(2'bxx, "floating A");

    $display("checked %0d cases, %0d failures", cases, failures);
    $finish;
  end
endmodule
