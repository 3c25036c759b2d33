`timescale 1ns/1ps
// Reference model of mirto_ctrl, written from the behaviour the architecture states
// ('Modes and sequences') and not from the RTL's structure: two stored codes, an on-state, and
// the outputs as functions of them. Every input is taken as it is; an unknown input gives an
// unknown output, so that a bench never passes on an undriven pin.
//
//   por_n low           both codes 8, outputs off
//   en rising (por_n 1) trim stored for the band on `band`
//   por_n rising, en 1  the same store (en held high through power-up stores the pins)
//   on = por_n & en     sw = code of the selected band, swb = ~sw, tail_on = on,
//                       tail_hi = bsw_on = on & band
//   off                 sw = 0000, swb = 1111, tail_on = tail_hi = bsw_on = 0

module mirto_ctrl_ref (
    input  logic       por_n,
    input  logic       en,
    input  logic       band,
    input  logic [3:0] trim,
    output logic [3:0] sw,
    output logic [3:0] swb,
    output logic       tail_on,
    output logic       tail_hi,
    output logic       bsw_on
);

    logic [3:0] code_b0, code_b1;   // stored code of band 0 (low) and band 1 (high)
    logic       on;

    // One store or preset at each event that can change a code.
    always @(posedge en or posedge por_n or negedge por_n) begin
        if (por_n !== 1'b1) begin
            code_b0 = 4'd8;
            code_b1 = 4'd8;
        end else if (en === 1'b1) begin
            if (band === 1'b0)      code_b0 = trim;
            else if (band === 1'b1) code_b1 = trim;
            else begin code_b0 = 4'bxxxx; code_b1 = 4'bxxxx; end   // unknown band: both unknown
        end
    end

    always_comb begin
        on = por_n & en;
        if (on === 1'b1)      sw = (band === 1'b1) ? code_b1 : (band === 1'b0) ? code_b0 : 4'bxxxx;
        else if (on === 1'b0) sw = 4'b0000;
        else                  sw = 4'bxxxx;
        swb     = ~sw;
        tail_on = on;
        tail_hi = on & band;
        bsw_on  = on & band;
    end

endmodule
