`timescale 1ns/1ps
// MIRTO control: one 4-bit trim code stored per band, and the on/off state of the core.
// Port order is the d_cosim bit order (vectors MSB first).

module mirto_ctrl (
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

    localparam logic [3:0] CODE_RESET = 4'd8;  // mid-scale: a band never written sits mid-range

    logic       por_d1, por_dly;   // por_n delayed by two kit delay cells
    logic       wr;                // write strobe
    logic       on;                // on-state of the outputs
    logic [3:0] code_lo, code_hi;  // stored codes, band 0 and band 1
    logic [3:0] code_sel;

    // Reset recovery: the flops leave reset on por_n, and the write strobe follows two kit delay
    // cells later, so that en held high through power-up stores the pins without racing reset.
    sg13g2_dlygate4sd3_1 u_pordly0 (.X(por_d1),  .A(por_n));
    sg13g2_dlygate4sd3_1 u_pordly1 (.X(por_dly), .A(por_d1));

    assign wr = en & por_dly;
    assign on = wr & por_n;

    always_ff @(posedge wr or negedge por_n) begin
        if (!por_n)     code_lo <= CODE_RESET;
        else if (!band) code_lo <= trim;
    end

    always_ff @(posedge wr or negedge por_n) begin
        if (!por_n)     code_hi <= CODE_RESET;
        else if (band)  code_hi <= trim;
    end

    assign code_sel = band ? code_hi : code_lo;

    assign sw      = on ? code_sel : 4'b0000;
    assign swb     = ~sw;
    assign tail_on = on;
    assign tail_hi = on & band;
    assign bsw_on  = on & band;

endmodule
