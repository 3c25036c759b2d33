`timescale 1ns/1ps
// Reset test of mirto_ctrl (design review R10): every output must be known from the power-on
// reset on, whatever the pins hold while por_n is low. Eight copies of the design start at time
// 0 with por_n low and each its own pins (en high in half of them, both bands, codes 0, 15 and
// between); por_n rises at a different time in each. Then each copy's pins move: a band change
// (to a band never written), trim moving while on, en falling and rising, a brown-out with en
// held high and its recovery. Every output bit of every copy is sampled every 0.1 ns from
// 0.1 ns on (the reset itself included) and 1 ps after every pin event; each sampled bit that
// is x or z counts one. The last line is `unknown_outputs = N`; a run that does not reach it
// prints no such line.

module tb_mirto_ctrl_reset;

    localparam int N = 8;           // copies of the design
    localparam int BITS = 11;       // sw[3:0], swb[3:0], tail_on, tail_hi, bsw_on

    logic [N-1:0]    por_n, en, band;
    logic [3:0]      trim [N];
    logic [BITS-1:0] out [N];

    int unknown = 0, samples = 0, finished = 0;

    genvar i;
    generate
        for (i = 0; i < N; i++) begin : copy
            mirto_ctrl dut (.por_n(por_n[i]), .en(en[i]), .band(band[i]), .trim(trim[i]),
                            .sw(out[i][10:7]), .swb(out[i][6:3]), .tail_on(out[i][2]),
                            .tail_hi(out[i][1]), .bsw_on(out[i][0]));

            // Pins at time 0: en = i[0], band = i[1], code from the table; por_n low.
            localparam logic [3:0] CODE0 = (i == 0) ? 4'd0  : (i == 1) ? 4'd15 : (i == 2) ? 4'd5 :
                                           (i == 3) ? 4'd10 : (i == 4) ? 4'd15 : (i == 5) ? 4'd0 :
                                           (i == 6) ? 4'd7  : 4'd8;
            localparam int RISE = 20 + 7 * i;    // por_n rises here (ns)

            initial begin
                por_n[i] = 0; en[i] = i % 2; band[i] = (i / 2) % 2; trim[i] = CODE0;
                #(RISE) por_n[i] = 1;
                #20 band[i] = ~band[i];                     // to a band never written (code 8)
                #20 trim[i] = ~CODE0;                       // pins move while on or off
                #20 en[i] = ~en[i];
                #20 en[i] = ~en[i];
                #20 en[i] = 0;
                #10 band[i] = ~band[i]; trim[i] = 4'd3;
                #10 en[i] = 1;                              // a write, then a band change
                #20 band[i] = ~band[i];
                #20 por_n[i] = 0;                           // brown-out with en held high
                #10 trim[i] = 4'd12;
                #20 por_n[i] = 1;                           // recovery: the pins are stored
                #20 band[i] = ~band[i];
                #20 en[i] = 0;
                #20 finished++;
            end
        end
    endgenerate

    task automatic sample();
        samples++;
        for (int k = 0; k < N; k++)
            for (int b = 0; b < BITS; b++)
                if (out[k][b] === 1'bx || out[k][b] === 1'bz) begin
                    unknown++;
                    if (unknown <= 20)
                        $display("unknown: copy %0d output bit %0d is %b at %0.3f ns", k, b, out[k][b], $realtime);
                end
    endtask

    initial begin
        #0.1;
        while (finished < N) begin
            sample();
            #0.1;
        end
        $display("samples: %0d grid and event samples of %0d outputs in %0d copies", samples, BITS, N);
        if (samples < 1000) begin
            $display("reset test: too few samples");
            $fatal(1);
        end
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

    always @(por_n or en or band or trim[0] or trim[1] or trim[2] or trim[3] or trim[4] or trim[5]
             or trim[6] or trim[7]) begin
        #0.001 sample();
    end

    initial begin
        #10000;
        $display("reset test: the sequence did not end by 10 us");
        $fatal(1);
    end

endmodule
