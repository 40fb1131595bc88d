// Junction mux slices: functional models

`timescale 1ns / 1ps

module jms_mux2_1 (X, A0, A1, S);
    output X;
    input A0, A1, S;

    assign X = S ? A1 : A0;
endmodule

module jms_mux2_2 (X, A0, A1, S);
    output X;
    input A0, A1, S;

    assign X = S ? A1 : A0;
endmodule

// X whenever S and S_N are equal or unknown, so that a pair tied to one
// sense fails in simulation
module jms_csmux_2 (XN, A0, A1, S, S_N);
    output XN;
    input A0, A1, S, S_N;

    assign XN = (S ^ S_N) === 1'b1 ? !(S ? A1 : A0) : 1'bx;
endmodule

module jms_tap_1 ();
endmodule
