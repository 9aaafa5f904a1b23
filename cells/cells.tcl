# atpex7t cell table: the one place that names each cell's pins and function.
#
# Each entry gives the width in sites, the kind (logic, tap or fill), the
# port order of the schematic, and each signal pin with its direction.
# Function strings use Liberty syntax.

set cells {
    INV_1 {
        sites 3
        kind logic
        ports {A VGND VNB VPB VPWR Y}
        pins {A input Y output}
        function {Y "!A"}
    }
    TAP {
        sites 1
        kind tap
        ports {VGND VPWR}
        pins {}
        function {}
    }
    FILL_1 {
        sites 1
        kind fill
        ports {VGND VNB VPB VPWR}
        pins {}
        function {}
    }
}
