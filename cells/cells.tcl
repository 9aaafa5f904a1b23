# atpex7t cell table: the one place that names each cell's pins and function.
#
# Each entry gives the port order of the schematic and each signal pin with
# its direction.  Function strings use Liberty syntax.  Pass inputs enter on
# a diffusion.

set cells {
    INV_1 {
        ports {A VGND VNB VPB VPWR Y}
        pins {A input Y output}
        function {Y "!A"}
    }
    PTNAND2_1 {
        ports {A B VGND VNB VPB VPWR Y}
        pins {A input B input Y output}
        function {Y "!(A&B)"}
        pass {B}
    }
    TGMUX2_1 {
        ports {A0 A1 S VGND VNB VPB VPWR X}
        pins {A0 input A1 input S input X output}
        function {X "(A0&!S) | (A1&S)"}
    }
    TGSUM3_1 {
        ports {A B C VGND VNB VPB VPWR X}
        pins {A input B input C input X output}
        function {X "A^B^C"}
    }
    DCVSLSUM_1 {
        ports {A A_N B B_N C C_N VGND VNB VPB VPWR S S_N}
        pins {A input A_N input B input B_N input C input C_N input S output S_N output}
        function {S "A^B^C" S_N "!(A^B^C)"}
        legal "(A^A_N) & (B^B_N) & (C^C_N)"
    }
    INV_2 {
        ports {A VGND VNB VPB VPWR Y}
        pins {A input Y output}
        function {Y "!A"}
    }
    BUF_2 {
        ports {A VGND VNB VPB VPWR X}
        pins {A input X output}
        function {X "A"}
    }
    CONB {
        ports {VGND VNB VPB VPWR HI LO}
        pins {HI output LO output}
        function {HI "1" LO "0"}
    }
    PTAND3_1 {
        ports {A B C VGND VNB VPB VPWR X}
        pins {A input B input C input X output}
        function {X "A&B&C"}
        pass {C}
    }
    TAP {
        ports {VGND VPWR}
        pins {}
        function {}
    }
    FILL_1 {
        ports {VGND VNB VPB VPWR}
        pins {}
        function {}
    }
}
