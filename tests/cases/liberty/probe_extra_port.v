// Probe cell for the specify writer's limits, a port B the cell has no pin for

module probe_1 (X, A, B);
    output X;
    input A, B;

    assign X = A & B;
endmodule
