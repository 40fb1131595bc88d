// Probe cell for the specify writer's limits

module probe_1 (X, A);
    output X;
    input A;

    assign X = A;
endmodule

module probe_tap ();
endmodule
