// Models of the mux2 pair, the cells of the cut Liberty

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

module jms_tap_1 ();
endmodule
