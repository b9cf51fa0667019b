`timescale 1ns / 1ps

module encoder_reset_tb;

  logic        done = 1'b0;
  logic        rst_n = 1'b1;
  logic [32:1] t = 'x;
  logic [4:0]  code;
  logic        over;

  encoder dut (.done, .rst_n, .t, .code, .over);

  integer checks = 0;
  integer unknowns = 0;
  integer failures = 0;

  task automatic check(input string moment, input logic [5:0] expected);
    logic [5:0] outputs;
    integer     bad;
    outputs = {over, code};
    bad = 0;
    for (int i = 0; i < 6; i++) begin
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bad = bad + 1;
    end
    checks = checks + 1;
    unknowns = unknowns + bad;
    if (bad != 0) $display("unknown output %s: OVER %b CODE %b", moment, over, code);
    else if (outputs !== expected) begin
      failures = failures + 1;
      $display("wrong output %s: {OVER, CODE} %0d, expected %0d", moment, outputs, expected);
    end
  endtask

  initial begin
    // reset from power-up, T unknown
    #5 rst_n = 1'b0;
    #1 check("in reset", 6'd0);

    // DONE edges in reset must not load an unknown T
    #2 done = 1'b1;
    #1 check("in reset after a DONE edge", 6'd0);
    #2 done = 1'b0;
    #1 check("in reset after DONE falls", 6'd0);

    #5 rst_n = 1'b1;
    #1 check("after release", 6'd0);
    t = 32'h0000_ffff;
    #10 check("after release, before any DONE edge", 6'd0);

    #2 done = 1'b1;
    #1 t = 'x;
    #1 check("after the first DONE edge", 6'd16);
    #3 done = 1'b0;

    t = '1;
    #3 done = 1'b1;
    #1 check("after a DONE edge past full scale", 6'd32);

    // reset while DONE is high, released before DONE falls
    #1 rst_n = 1'b0;
    #1 check("in a reset during DONE", 6'd0);
    #2 rst_n = 1'b1;
    #1 check("after a release during DONE", 6'd0);
    #2 done = 1'b0;
    #1 check("after DONE falls", 6'd0);

    t = 32'h0000_0007;
    #3 done = 1'b1;
    #1 check("after the next DONE edge", 6'd3);
    #3 done = 1'b0;

    $display("checks = %0d", checks);
    $display("reset_failures = %0d", failures);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
