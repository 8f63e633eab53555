// dhomax_seq behind one input and one output vector, for d_cosim

`timescale 1ns / 1ps

module dhomax_seq_cosim (
    input  wire [3:0]  in_bus,
    output wire [31:0] out_bus
);

    wire [5:0] trim1, trim2, trim3, trim4;
    wire [3:0] calsel;
    wire       cal, cmp_en, cmp_swap, cal_done;

    dhomax_seq sequencer (
        .clk      (in_bus[3]),
        .rst_n    (in_bus[2]),
        .bias_ok  (in_bus[1]),
        .cmp_out  (in_bus[0]),
        .trim1    (trim1),
        .trim2    (trim2),
        .trim3    (trim3),
        .trim4    (trim4),
        .cal      (cal),
        .calsel   (calsel),
        .cmp_en   (cmp_en),
        .cmp_swap (cmp_swap),
        .cal_done (cal_done)
    );

    assign out_bus = {trim1, trim2, trim3, trim4, cal, calsel, cmp_en, cmp_swap, cal_done};

endmodule
