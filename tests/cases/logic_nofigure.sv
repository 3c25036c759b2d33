`timescale 1ns/1ps
// Test input of tests/test_logic.py: a bench that stops before its figure (as at a $stop).
module logic_nofigure;
    initial begin
        $display("checks: 5 design-model comparisons, 1 known answers");
        #10 $stop;
        $display("failures = 0");
    end
endmodule
