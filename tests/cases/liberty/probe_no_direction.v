// Probe cell for the specify writer's limits, port A without its direction

module probe_1 (X, A);
    output X;

    assign X = A;
endmodule
