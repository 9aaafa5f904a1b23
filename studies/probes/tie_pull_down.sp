* Pull-down current of CONB's LO against INV_1's Y at ss, 1.60 V, 100 C.
* Each output is held at VDD/2 by a source while the cell pulls it low, and
* the source's current is the pull-down's current there.  CONB's HI stays
* high, since its pfet is on while LO is at VDD/2.
* Run from the project's root after make: sh studies/probes/run.sh studies/probes/tie_pull_down.sp
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice ss
.include build/extracted/CONB.spice
.include build/extracted/INV_1.spice
.options gmin=1e-15 method=gear
.temp 100
vdd vdd 0 1.6
vlo lo 0 0.8
vy y 0 0.8
xtie 0 0 vdd vdd hi lo CONB
xinv vdd 0 0 vdd vdd y INV_1
.control
op
let conb_lo_ua = i(vlo) * 1e6
let inv_1_ua = i(vy) * 1e6
print conb_lo_ua inv_1_ua v(hi)
.endc
.end
