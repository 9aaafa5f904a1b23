* PTNAND2_1 static current in each input state against INV_1's leakage

* One cell a state, each with its own supply and input sources, inputs rising at 10 ns
vs00 s00 0 {vdd}
va00 a00 0 0
vb00 b00 0 0
x00 a00 b00 0 0 s00 s00 y00 PTNAND2_1
vs01 s01 0 {vdd}
va01 a01 0 0
vb01 b01 0 pwl(0 0 10n 0 10.05n {vdd})
x01 a01 b01 0 0 s01 s01 y01 PTNAND2_1
vs10 s10 0 {vdd}
va10 a10 0 pwl(0 0 10n 0 10.05n {vdd})
vb10 b10 0 0
x10 a10 b10 0 0 s10 s10 y10 PTNAND2_1
vs11 s11 0 {vdd}
va11 a11 0 pwl(0 0 10n 0 10.05n {vdd})
vb11 b11 0 pwl(0 0 10n 0 10.05n {vdd})
x11 a11 b11 0 0 s11 s11 y11 PTNAND2_1

* INV_1 in both states, and the restored state held from the start
vi0 i0 0 {vdd}
vai0 ai0 0 0
xinv0 ai0 0 0 i0 i0 inv0 INV_1
vi1 i1 0 {vdd}
vai1 ai1 0 {vdd}
xinv1 ai1 0 0 i1 i1 inv1 INV_1
vop op 0 {vdd}
vaop aop 0 {vdd}
vbop bop 0 {vdd}
xop aop bop 0 0 op op yop PTNAND2_1

.control
* A state's figure counts the supply and every input source at VDD
op
let restored_op_pa = -(i(vop) + i(vaop) + i(vbop)) * 1e12
echo "restored_op_pa = $&restored_op_pa"
tran 1n 1.01u
meas tran s00 avg i(vs00) from=510n to=1010n
meas tran s01 avg i(vs01) from=510n to=1010n
meas tran b01 avg i(vb01) from=510n to=1010n
meas tran s10 avg i(vs10) from=510n to=1010n
meas tran a10 avg i(va10) from=510n to=1010n
meas tran s11 avg i(vs11) from=510n to=1010n
meas tran a11 avg i(va11) from=510n to=1010n
meas tran b11 avg i(vb11) from=510n to=1010n
meas tran sinv0 avg i(vi0) from=510n to=1010n
meas tran sinv1 avg i(vi1) from=510n to=1010n
meas tran ainv1 avg i(vai1) from=510n to=1010n
meas tran x_high find v(x11.x) at=1010n
meas tran x_low find v(x10.x) at=1010n
let state00_pa = -s00 * 1e12
let state01_pa = -(s01 + b01) * 1e12
let state10_pa = -(s10 + a10) * 1e12
let state11_pa = -(s11 + a11 + b11) * 1e12
let worst_pa = max(max(state00_pa, state01_pa), max(state10_pa, state11_pa))
let inverter_pa = -(sinv0 + sinv1 + ainv1) / 2 * 1e12
let ratio = worst_pa / inverter_pa
echo "state00_pa = $&state00_pa"
echo "state01_pa = $&state01_pa"
echo "state10_pa = $&state10_pa"
echo "state11_pa = $&state11_pa"
echo "worst_pa = $&worst_pa"
echo "inverter_pa = $&inverter_pa"
echo "ratio = $&ratio"
.endc
.end
