// Probe cell with a select pair

module probe_pair (XN, S, S_N);
    output XN;
    input S, S_N;

    assign XN = (S ^ S_N) === 1'b1 ? S_N : 1'bx;
endmodule
