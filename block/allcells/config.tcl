# allcells floorplan: core size and margins.
set block(top) allcells
set block(netlist) allcells.v
set block(rows) 8
set block(sites) 96
set block(margin_rows) 2
set block(margin_sites) 12
