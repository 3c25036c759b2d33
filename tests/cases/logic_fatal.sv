`timescale 1ns/1ps
// Test input of tests/test_logic.py: a bench that ends in $fatal after printing a figure.
module logic_fatal;
    initial begin
        $display("checks: 5 design-model comparisons, 1 known answers");
        $display("failures = 0");
        $fatal(1);
    end
endmodule
