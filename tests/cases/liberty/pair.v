// jms_csmux_2 alone, for the cases with its pair

`timescale 1ns / 1ps

module jms_csmux_2 (XN, A0, A1, S, S_N);
    output XN;
    input A0, A1, S, S_N;

    assign XN = (S ^ S_N) === 1'b1 ? !(S ? A1 : A0) : 1'bx;
endmodule
