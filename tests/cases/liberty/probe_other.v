// Probe cell for the specify writer's limits, a module probe_2 without a cell

module probe_1 (X, A);
    output X;
    input A;

    assign X = A;
endmodule

module probe_2 (X, A);
    output X;
    input A;

    assign X = !A;
endmodule
