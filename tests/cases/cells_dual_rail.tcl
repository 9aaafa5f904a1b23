# A cell table of made-up cells for the characteriser's tests.
set cells {
    NAND2 {
        ports {A B VGND VNB VPB VPWR Y}
        pins {A input B input Y output}
        function {Y "!(A&B)"}
    }
    MUX2 {
        ports {A0 A1 S VGND VNB VPB VPWR X}
        pins {A0 input A1 input S input X output}
        function {X "(A0&!S) | (A1&S)"}
    }
    XOR2DR {
        ports {A A_N B B_N VGND VNB VPB VPWR X X_N}
        pins {A input A_N input B input B_N input X output X_N output}
        function {X "A^B" X_N "!(A^B)"}
        legal "(A^A_N) & (B^B_N)"
    }
    TIE {
        ports {VGND VNB VPB VPWR HI LO}
        pins {HI output LO output}
        function {HI "1" LO "0"}
    }
}
