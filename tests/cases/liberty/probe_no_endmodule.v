// Probe cell for the specify writer's limits, endmodule missing

module probe_1 (X, A);
    output X;
    input A;

    assign X = A;
