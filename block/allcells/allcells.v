// allcells: every row cell that exists, in a small block with real ports.
// TAP and FILL_1 are placed by the flow.
module allcells (a, b, y, z);
    input a, b;
    output y, z;
    wire a_n, a_p, b_n, b_p, y_n;

    INV_1 a_invert (.A(a), .Y(a_n));
    INV_1 a_restore (.A(a_n), .Y(a_p));
    INV_1 b_invert (.A(b), .Y(b_n));
    INV_1 b_restore (.A(b_n), .Y(b_p));
    INV_1 y_drive (.A(a_p), .Y(y_n));
    INV_1 y_out (.A(y_n), .Y(y));
    INV_1 z_out (.A(b_p), .Y(z));
endmodule
