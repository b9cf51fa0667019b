`timescale 1ns / 1ps

module encoder_tb;

  logic        done = 1'b0;
  logic        rst_n = 1'b0;
  logic [32:1] t = '0;
  logic [4:0]  code;
  logic        over;

  encoder dut (.done, .rst_n, .t, .code, .over);

  string       path;
  string       line;
  integer      file;
  integer      fields;
  integer      expected_code;
  integer      expected_over;
  integer      vectors = 0;
  integer      failures = 0;
  logic [32:1] bits;

  // a line is T[32:1] as 32 bits, CODE, OVER
  function automatic bit well_formed(string text);
    if (text.len() < 36 || text[32] != " ") return 0;
    for (int i = 0; i < 32; i++) begin
      if (text[i] != "0" && text[i] != "1") return 0;
    end
    return 1;
  endfunction

  initial begin
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    #5 rst_n = 1'b1;

    while ($fgets(line, file) > 0) begin
      vectors = vectors + 1;
      fields = $sscanf(line, "%b %d %d", bits, expected_code, expected_over);
      if (fields != 3 || !well_formed(line) || expected_code < 0 || expected_code > 31
          || expected_over < 0 || expected_over > 1)
        $fatal(1, "vector %0d does not parse: %s", vectors, line);

      // T settles before DONE and changes soon after it
      t = bits;
      #3 done = 1'b1;
      #1 t = ~bits;
      #3;
      if (code !== expected_code[4:0] || over !== expected_over[0]) begin
        failures = failures + 1;
        if (failures <= 10)
          $display("mismatch: T %b gives CODE %0d OVER %b, model %0d %0d",
                   bits, code, over, expected_code, expected_over);
      end
      #3 done = 1'b0;
    end
    $fclose(file);

    $display("vectors = %0d", vectors);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
