`timescale 1ns/1ps

module cla8_tb;
  localparam SETTLE_NS = 10;

  reg [7:0] a;
  reg [7:0] b;
  reg carry_in;
  reg [8:0] expected;
  wire [7:0] s;
  wire co;
`ifdef BANKS
  wire [7:0] s_dcvs;
  wire [7:0] s_cmos;
`endif

  reg [8*1024-1:0] path;
  reg [8*64-1:0] line;
  reg [8*64-1:0] again;
  integer file;
  integer count;
  integer index;
  integer fields;

`ifdef BANKS
  cla8 adder (.A(a), .B(b), .CI(carry_in), .S(s), .CO(co), .S_DCVS(s_dcvs), .S_CMOS(s_cmos));
`else
  cla8_dcvspg adder (.A(a), .B(b), .CI(carry_in), .S(s), .CO(co));
`endif

  initial begin
    if (!$value$plusargs("vectors=%s", path))
      $fatal(1, "error: no vector file, give +vectors=PATH");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "error: cannot open the vector file %0s", path);

    // count line
    count = 0;
    fields = 0;
    if ($fgets(line, file) != 0)
      fields = $sscanf(line, "vectors %d", count);
    $sformat(again, "vectors %0d\n", count);
    if (fields != 1 || line !== again || count < 1)
      $fatal(1, "error: the vector file does not begin with its count line");

    // Every line must read back exactly as the bench would write it, so that a garbled
    // digit cannot pass as a different but valid vector.
    for (index = 0; index < count; index = index + 1) begin
      if ($fgets(line, file) == 0)
        $fatal(1, "error: the vector file ends after %0d of %0d vectors", index, count);
      fields = $sscanf(line, "%h %h %h %h", a, b, carry_in, expected);
      $sformat(again, "%h %h %h %h\n", a, b, carry_in, expected);
      if (fields != 4 || line !== again)
        $fatal(1, "error: garbled vector line %0d", index + 2);
      if ({a, b, carry_in} !== index)
        $fatal(1, "error: vector line %0d is out of order", index + 2);
      if (expected !== a + b + carry_in)
        $fatal(1, "error: vector line %0d expects %0d", index + 2, expected);

      #SETTLE_NS;
      if ({co, s} !== expected)
        $fatal(1, "mismatch at vector %0d: %0d + %0d + %0d = %0d, got %0d (CO %b, S %b)",
               index, a, b, carry_in, expected, {co, s}, co, s);

`ifdef BANKS
      // the rival sums have no carry out, so they meet the low 8 bits only
      if (s_dcvs !== expected[7:0] || s_cmos !== expected[7:0])
        $fatal(1, "bank mismatch at vector %0d: %0d + %0d + %0d = %0d, got S_DCVS %b, S_CMOS %b",
               index, a, b, carry_in, expected, s_dcvs, s_cmos);
`endif
    end

    if ($fgets(line, file) != 0)
      $fatal(1, "error: the vector file holds more than %0d vectors", count);
    $fclose(file);
    $display("checked %0d vectors", count);
  end
endmodule
