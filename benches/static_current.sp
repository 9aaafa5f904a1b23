* PTNAND2_1 static supply current in each input state against INV_1's leakage

* One cell a state, each with its own supply, inputs rising at 10 ns
vlow low 0 0
vhigh high 0 pwl(0 0 10n 0 10.05n {vdd})
vs00 s00 0 {vdd}
vs01 s01 0 {vdd}
vs10 s10 0 {vdd}
vs11 s11 0 {vdd}
x00 low low 0 0 s00 s00 y00 PTNAND2_1
x01 low high 0 0 s01 s01 y01 PTNAND2_1
x10 high low 0 0 s10 s10 y10 PTNAND2_1
x11 high high 0 0 s11 s11 y11 PTNAND2_1

* INV_1 in both states, and the restored state held from the start
vsteady steady 0 {vdd}
vi0 i0 0 {vdd}
vi1 i1 0 {vdd}
vop op 0 {vdd}
xinv0 low 0 0 i0 i0 inv0 INV_1
xinv1 steady 0 0 i1 i1 inv1 INV_1
xop steady steady 0 0 op op yop PTNAND2_1

.control
op
let restored_op_pa = -i(vop) * 1e12
echo "restored_op_pa = $&restored_op_pa"
tran 1n 1.01u
meas tran i00 avg i(vs00) from=510n to=1010n
meas tran i01 avg i(vs01) from=510n to=1010n
meas tran i10 avg i(vs10) from=510n to=1010n
meas tran i11 avg i(vs11) from=510n to=1010n
meas tran iinv0 avg i(vi0) from=510n to=1010n
meas tran iinv1 avg i(vi1) from=510n to=1010n
meas tran x_high find v(x11.x) at=1010n
meas tran x_low find v(x10.x) at=1010n
let worst = -min(min(i00, i01), min(i10, i11))
let inverter = -(iinv0 + iinv1) / 2
let worst_pa = worst * 1e12
let inverter_pa = inverter * 1e12
let ratio = worst / inverter
echo "worst_pa = $&worst_pa"
echo "inverter_pa = $&inverter_pa"
echo "ratio = $&ratio"
.endc
.end
