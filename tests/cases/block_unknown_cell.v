// An inverter and a cell that the library does not have.
module unknown_cell (a, b, y);
    input a, b;
    output y;
    wire a_n;

    INV_1 a_invert (.A(a), .Y(a_n));
    NAND9_1 merge (.A(a_n), .B(b), .Y(y));
endmodule
