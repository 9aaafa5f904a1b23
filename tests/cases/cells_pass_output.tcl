# A cell whose pass list names its output.
set cells {
    PASS_OUT {
        ports {A VGND VNB VPB VPWR Y}
        pins {A input Y output}
        function {Y "A"}
        pass {Y}
    }
}
