`timescale 1ns/1ps
// Test input of tests/test_logic.py: a bench that does not compile (undeclared signal).
module logic_broken;
    initial begin
        nosuchsignal = 1;
        $display("failures = 0");
    end
endmodule
