* Off current of pfet_01v8_hvt with its gate, source and body at VDD and its
* drain at 0 V, as a PTAND3_1 pfet sees it when its gate is high and one
* diffusion low, at 1.80 V and 25 C, for each size the cell weighed.
* Run from the project's root: sh studies/probes/run.sh studies/probes/pfet_leakage.sp tt (or fs)
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.options gmin=1e-15 method=gear
.temp 25
vdd vdd 0 1.8
vd042 d042 0 0
xp042 d042 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
vd055 d055 0 0
xp055 d055 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
vd077 d077 0 0
xp077 d077 vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.77 l=0.15
vd042l d042l 0 0
xp042l d042l vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35
.control
op
let w042_l015_pa = i(vd042) * 1e12
let w055_l015_pa = i(vd055) * 1e12
let w077_l015_pa = i(vd077) * 1e12
let w042_l035_pa = i(vd042l) * 1e12
print w042_l015_pa w055_l015_pa w077_l015_pa w042_l035_pa
.endc
.end
