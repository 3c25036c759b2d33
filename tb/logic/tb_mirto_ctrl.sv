`timescale 1ns/1ps
// Self-checking bench of mirto_ctrl: the design (RTL or gate netlist, whichever is compiled with
// it) and the reference model mirto_ctrl_ref get the same pins. Two kinds of check:
//   - every output of the design against the model, on a 1 ns grid through the whole run
//     (inputs move on whole nanoseconds only, the grid samples half-way between);
//   - known answers written into the sequence (expect): the design and the model against
//     literal values, so that a model that slipped the same way as the design is caught too.
// Pins move as the datasheet asks: band and trim set 10 ns before a rising en and held 10 ns
// after it (>= 5 ns each side). A mismatched output bit-vector at a check counts one failure.
// The last line is `failures = N`; a run that does not reach it prints no such line.

module tb_mirto_ctrl;

    logic       por_n, en, band;
    logic [3:0] trim;
    logic [3:0] sw, swb, m_sw, m_swb;
    logic       tail_on, tail_hi, bsw_on, m_tail_on, m_tail_hi, m_bsw_on;

    mirto_ctrl dut (.por_n, .en, .band, .trim, .sw, .swb, .tail_on, .tail_hi, .bsw_on);
    mirto_ctrl_ref model (.por_n, .en, .band, .trim, .sw(m_sw), .swb(m_swb), .tail_on(m_tail_on),
                          .tail_hi(m_tail_hi), .bsw_on(m_bsw_on));

    localparam int SETUP = 10, HOLD = 10;   // around each rising en (datasheet: >= 5 ns)
    localparam int SHOWN = 20;              // failures printed in full; all are counted

    int    failures = 0, compares = 0, answers = 0;
    string step = "start";

    function automatic void fail(string what);
        failures++;
        if (failures <= SHOWN) $display("FAIL at %0.1f ns [%s]: %s", $realtime, step, what);
    endfunction

    function automatic void same(string name, logic [3:0] d, logic [3:0] m);
        compares++;
        if (d !== m) fail($sformatf("%s design %b, model %b", name, d, m));
    endfunction

    // Design against model, every output.
    task automatic compare();
        same("sw", sw, m_sw);
        same("swb", swb, m_swb);
        same("tail_on", tail_on, m_tail_on);
        same("tail_hi", tail_hi, m_tail_hi);
        same("bsw_on", bsw_on, m_bsw_on);
    endtask

    initial begin
        #0.5;
        forever begin
            compare();
            #1;
        end
    end

    // Known answer: sw as given (swb its complement), on-state and band outputs as given.
    task automatic expect_on(logic [3:0] code, logic hi);
        answers++;
        if ({sw, swb, tail_on, tail_hi, bsw_on} !== {code, ~code, 1'b1, hi, hi})
            fail($sformatf("design sw %b swb %b tail_on %b tail_hi %b bsw_on %b, expected on, code %0d, band %b",
                           sw, swb, tail_on, tail_hi, bsw_on, code, hi));
        if ({m_sw, m_swb, m_tail_on, m_tail_hi, m_bsw_on} !== {code, ~code, 1'b1, hi, hi})
            fail($sformatf("model disagrees with the known answer (on, code %0d, band %b)", code, hi));
    endtask

    task automatic expect_off();
        answers++;
        if ({sw, swb, tail_on, tail_hi, bsw_on} !== {4'b0000, 4'b1111, 3'b000})
            fail($sformatf("design sw %b swb %b tail_on %b tail_hi %b bsw_on %b, expected off",
                           sw, swb, tail_on, tail_hi, bsw_on));
        if ({m_sw, m_swb, m_tail_on, m_tail_hi, m_bsw_on} !== {4'b0000, 4'b1111, 3'b000})
            fail("model disagrees with the known answer (off)");
    endtask

    // Rising en on band b with the pins at code; en stays high. Expects the code stored and shown.
    task automatic enable(logic b, logic [3:0] code);
        band = b; trim = code;
        #SETUP en = 1;
        #HOLD expect_on(code, b);
    endtask

    task automatic disable_();
        en = 0;
        #5 expect_off();
    endtask

    // One write (enable on b with the pins at code, then off).
    task automatic write(logic b, logic [3:0] code);
        enable(b, code);
        disable_();
    endtask

    // Band change while enabled: the other band's stored code must show.
    task automatic hop(logic b, logic [3:0] code);
        band = b;
        #5 expect_on(code, b);
    endtask

    task automatic power_down();
        por_n = 0;
        #2 expect_off();
        #30;
    endtask

    int c;

    initial begin
        // Power-up with the outputs off; en pulses while por_n is low store nothing.
        step = "reset";
        por_n = 0; en = 0; band = 0; trim = 4'd0;
        #20 expect_off();
        trim = 4'd3; band = 1;
        #10 en = 1;
        #10 expect_off();
        #10 en = 0;
        #20 por_n = 1;
        #20 expect_off();

        // A band never written shows the preset, 8 (design review R10).
        step = "preset";
        enable(1, 4'd5);
        hop(0, 4'd8);
        hop(1, 4'd5);
        disable_();

        // Both write orders; the second write leaves the first band's code alone (R13).
        step = "low then high";
        write(0, 4'd3);
        write(1, 4'd12);
        enable(1, 4'd12);
        hop(0, 4'd3);
        hop(1, 4'd12);
        disable_();
        step = "high then low";
        write(1, 4'd0);
        write(0, 4'd15);
        enable(0, 4'd15);
        hop(1, 4'd0);
        hop(0, 4'd15);
        hop(1, 4'd0);
        disable_();

        // Pins that move while enabled store nothing: only a rising en stores.
        step = "pins while on";
        enable(0, 4'd15);
        trim = 4'd6;
        #10 expect_on(4'd15, 0);
        hop(1, 4'd0);
        trim = 4'd9;
        #10 expect_on(4'd0, 1);
        hop(0, 4'd15);
        disable_();

        // Off whatever the pins say.
        step = "off";
        band = 1; trim = 4'd15;
        #10 expect_off();
        band = 0; trim = 4'd0;
        #10 expect_off();

        // Every code in each band; each write leaves the other band's code alone (R13).
        step = "codes";
        for (c = 0; c < 16; c++) begin
            enable(0, c[3:0]);
            hop(1, (c == 0) ? 4'd0 : 4'(16 - c));
            disable_();
            enable(1, 4'(15 - c));
            hop(0, c[3:0]);
            disable_();
        end

        // Brown-out while on: off at once, both codes back to 8; recovery with en low.
        step = "brown-out on";
        write(0, 4'd10);
        enable(1, 4'd6);
        power_down();
        en = 0;
        #10 por_n = 1;
        #20 expect_off();
        step = "recovery";
        enable(1, 4'd9);
        hop(0, 4'd8);
        disable_();
        enable(0, 4'd1);
        hop(1, 4'd9);
        disable_();

        // en pulses during a brown-out store nothing; en held high through the power-up
        // stores the pins for the band on `band`, the other band keeps its preset.
        step = "en high through power-up";
        power_down();
        band = 1; trim = 4'd11;
        en = 1;
        #10 expect_off();
        en = 0;
        #10 band = 0; trim = 4'd4;
        en = 1;
        #20 por_n = 1;
        #10 expect_on(4'd4, 0);
        hop(1, 4'd8);
        hop(0, 4'd4);
        disable_();

        // The same through the high band, then normal writes after it.
        step = "en high through power-up, high band";
        power_down();
        band = 1; trim = 4'd14;
        en = 1;
        #20 por_n = 1;
        #10 expect_on(4'd14, 1);
        hop(0, 4'd8);
        disable_();
        write(0, 4'd7);
        enable(1, 4'd2);
        hop(0, 4'd7);
        hop(1, 4'd2);
        disable_();

        // Brown-out while off: codes back to 8.
        step = "brown-out off";
        power_down();
        por_n = 1;
        #20 expect_off();
        enable(0, 4'd13);
        hop(1, 4'd8);
        disable_();

        #10;
        $display("checks: %0d design-model comparisons, %0d known answers", compares, answers);
        if (compares < 1000 || answers < 100) fail("the sequence did not run its checks");
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #100000;
        $display("logic bench: the sequence did not end by 100 us");
        $fatal(1);
    end

endmodule
