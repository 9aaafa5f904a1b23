// allcells: every row cell that exists, in a small block with real ports.
// TAP and FILL_1 are placed by the flow.
module allcells (a, b, s, n, o, p, q, r, t, u, v, w, x, y, z);
    input a, b, s;
    output n, o, p, q, r, t, u, v, w, x, y, z;
    wire a_n, a_p, b_n, b_p, one, s_n, w_n, y_n, zero;

    INV_1 a_invert (.A(a), .Y(a_n));
    INV_1 a_restore (.A(a_n), .Y(a_p));
    INV_1 b_invert (.A(b), .Y(b_n));
    INV_1 b_restore (.A(b_n), .Y(b_p));
    INV_1 y_drive (.A(a_p), .Y(y_n));
    INV_1 y_out (.A(y_n), .Y(y));
    INV_1 z_out (.A(b_p), .Y(z));
    PTNAND2_1 w_nand (.A(a_p), .B(b_p), .Y(w_n));
    INV_1 w_out (.A(w_n), .Y(w));
    TGMUX2_1 x_mux (.A0(a_n), .A1(b_n), .S(s), .X(x));
    TGSUM3_1 v_sum (.A(a_p), .B(b_n), .C(s), .X(v));
    INV_1 s_invert (.A(s), .Y(s_n));
    DCVSLSUM_1 u_sum (.A(a_p), .A_N(a_n), .B(b_p), .B_N(b_n), .C(s), .C_N(s_n), .S(u), .S_N(t));
    INV_2 p_drive (.A(a_p), .Y(p));
    BUF_2 q_buffer (.A(b_n), .X(q));
    CONB tie (.HI(one), .LO(zero));
    PTNAND2_1 r_nand (.A(one), .B(s), .Y(r));
    INV_1 o_invert (.A(zero), .Y(o));
    PTAND3_1 n_and (.A(a_p), .B(b_n), .C(s_n), .X(n));
endmodule
