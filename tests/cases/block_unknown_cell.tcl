# A block whose netlist names a cell that no LEF defines.
set block(top) unknown_cell
set block(netlist) block_unknown_cell.v
set block(rows) 4
set block(sites) 64
set block(margin_rows) 2
set block(margin_sites) 12
