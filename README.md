# atpex7t

atpex7t is a standard-cell library for SKY130 on a 2.38 um row of seven met1
tracks. Its cells are pass-transistor, transmission-gate and DCVSL circuits
with the plain cells a block needs around them, for shuttle teams who place
arithmetic slices with OpenROAD.

Each cell is a hand-written CDL schematic (`cells/CELL/CELL.cdl`) and a Magic
Tcl generator (`cells/CELL/CELL.tcl`). The generators place Magic's own SKY130
device generators and draw the row from one template (`tech/template.tcl`,
explained in `doc/template.rst`). TGMUX2_1 and TGSUM3_1 share one
transmission-gate multiplexer part (`layout/tgmux.tcl`). The characteriser
(`char/`, explained in `doc/characterisation.rst`) simulates the extracted
cells in ngspice and writes the Liberty files and Verilog models.

| View | Files | Made by |
|---|---|---|
| LEF | `lef/CELL.lef`, `lef/atpex7t_site.lef` | Magic, from the generated layout |
| Liberty | `lib/atpex7t__tt_025C_1v80.lib`, `lib/atpex7t__ss_100C_1v60.lib`, `lib/atpex7t__fs_025C_1v80.lib` | `python3 -m char liberty CORNER` |
| Verilog | `verilog/CELL.v`, with `specify` delays from the tt Liberty | `python3 -m char verilog tt` |
| Datasheets | `build/datasheets/CELL.pdf`, one page for each cell with pins (`doc/datasheets.rst`) | `make datasheets` |

Each Liberty file holds at its own supply and temperature, and the library
claims no range between them. At 1.6 V the cells are slower at 25 C than at
100 C, so the ss file does not bound a block that runs cooler at 1.6 V.
PTNAND2_1 and PTAND3_1 are slower there by far more than the other cells,
and with a slow nfet and a fast pfet at 1.6 V DCVSLSUM_1 is too.

The LEF, Liberty and Verilog views are generated and committed, and sign-off
checks that each equals the one just built. The datasheets are built from the
committed views and are not committed. The block flow (`block/flow.tcl`,
explained in `doc/block.rst`) places and routes `block/allcells`, a small
block of every row cell, with OpenROAD on the sky130hd technology, and
sign-off runs DRC and LVS on its GDS.

## Cells

| Cell | Function | Width (sites) | Area (um2) |
|---|---|---|---|
| INV_1 | Y = !A | 3 | 3.2844 |
| PTNAND2_1 | Y = !(A & B), an nfet pass network with a level restorer (`doc/studies/restorer.rst`) | 8 | 8.7584 |
| TGMUX2_1 | X = S ? A1 : A0, inner inverters on every input, two transmission gates and a static output stage (`doc/studies/pass_driver.rst`) | 11 | 12.0428 |
| TGSUM3_1 | X = A ^ B ^ C, two transmission-gate multiplexers in series with a restored P = A ^ B between them (`doc/studies/tgsum3.rst`) | 22 | 24.0856 |
| DCVSLSUM_1 | S = A ^ B ^ C and S_N = !S from dual-rail inputs A, A_N, B, B_N, C and C_N, a pull-down tree for each rail, the two sharing their inner nodes and their B and C levels transmission gates, cross-coupled pfet loads and an output inverter on each side (`doc/studies/dcvslsum.rst`) | 30 | 32.844 |
| INV_2 | Y = !A, INV_1's devices in two fingers (`doc/studies/drives.rst`) | 3 | 3.2844 |
| BUF_2 | X = A, INV_1's pair driving two fingers of it (`doc/studies/drives.rst`) | 4 | 4.3792 |
| CONB | HI = 1 and LO = 0 through a pfet and an nfet, each gated by the other's output, a tie cell (`doc/studies/drives.rst`) | 4 | 4.3792 |
| PTAND3_1 | X = A & B & C, a nested pass network with a transmission gate in its first stage, a level restorer and two output inverters (`doc/studies/ptand3.rst`) | 15 | 16.422 |
| TAP | ties the n-well to VPWR and the substrate to VGND | 1 | 1.0948 |
| FILL_1 | rails, wells and implants | 1 | 1.0948 |

The swing study (`doc/studies/swing.rst`) gives the highest low and lowest
high level of every labelled internal node and output of these cells at tt,
ss and fs.

Areas are the figures `CELL.area_um2` of `signoff run signoff/atpex7t.toml`
on the build of this tree. Cells still to be drawn, and every other open
item, are listed in `signoff/pending`.

## Use

| Command | What it does |
|---|---|
| `make` | builds every cell's layout, GDS and LEF, extracts the cells, characterises them at tt, ss and fs, places and routes the block, and writes the datasheets, all into `build/` |
| `make datasheets` | writes the one-page datasheets into `build/datasheets/`, after the comparison with sky130_fd_sc_hd (`hd_comparison`) |
| `make block` | places and routes the block and draws it into `build/block/allcells/allcells.png` |
| `make test` | runs the unit tests and sign-off |
| `make views` | copies the built LEF, Liberty and Verilog over the committed files |

The build needs Magic, Netgen, KLayout, ngspice, OpenROAD, Icarus Verilog and
Python 3 with NumPy and Matplotlib on the PATH, and `PDK_ROOT` set to a folder
holding `sky130A`.
`FLOW_HOME` names OpenROAD-flow-scripts' `flow` folder.

## Sign-off

The project signs off with the `signoff` command, a tool it needs but does
not contain. `make test` runs `signoff run signoff/atpex7t.toml`, which
judges the cells' DRC, abutment, LVS, extraction, LEF, originality, logic,
Liberty, timing arcs, the routed block and the committed views against the
locked specification in
`signoff/atpex7t.limits.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is an
item of `signoff/pending`, which CI prints on every run.
