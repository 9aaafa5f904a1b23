# A cell whose supply port the characteriser does not know.
set cells {
    INV_1 {
        ports {A VDD VSS Y}
        pins {A input Y output}
        function {Y "!A"}
    }
}
