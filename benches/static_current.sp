* PTNAND2_1 and PTAND3_1 static current in each input state against INV_1's leakage

* One PTNAND2_1 a state, each with its own supply and input sources, inputs rising at 10 ns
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

* One PTAND3_1 a state, alike
vsand000 sand000 0 {vdd}
vaand000 aand000 0 0
vband000 band000 0 0
vcand000 cand000 0 0
xand000 aand000 band000 cand000 0 0 sand000 sand000 outand000 PTAND3_1
vsand001 sand001 0 {vdd}
vaand001 aand001 0 0
vband001 band001 0 0
vcand001 cand001 0 pwl(0 0 10n 0 10.05n {vdd})
xand001 aand001 band001 cand001 0 0 sand001 sand001 outand001 PTAND3_1
vsand010 sand010 0 {vdd}
vaand010 aand010 0 0
vband010 band010 0 pwl(0 0 10n 0 10.05n {vdd})
vcand010 cand010 0 0
xand010 aand010 band010 cand010 0 0 sand010 sand010 outand010 PTAND3_1
vsand011 sand011 0 {vdd}
vaand011 aand011 0 0
vband011 band011 0 pwl(0 0 10n 0 10.05n {vdd})
vcand011 cand011 0 pwl(0 0 10n 0 10.05n {vdd})
xand011 aand011 band011 cand011 0 0 sand011 sand011 outand011 PTAND3_1
vsand100 sand100 0 {vdd}
vaand100 aand100 0 pwl(0 0 10n 0 10.05n {vdd})
vband100 band100 0 0
vcand100 cand100 0 0
xand100 aand100 band100 cand100 0 0 sand100 sand100 outand100 PTAND3_1
vsand101 sand101 0 {vdd}
vaand101 aand101 0 pwl(0 0 10n 0 10.05n {vdd})
vband101 band101 0 0
vcand101 cand101 0 pwl(0 0 10n 0 10.05n {vdd})
xand101 aand101 band101 cand101 0 0 sand101 sand101 outand101 PTAND3_1
vsand110 sand110 0 {vdd}
vaand110 aand110 0 pwl(0 0 10n 0 10.05n {vdd})
vband110 band110 0 pwl(0 0 10n 0 10.05n {vdd})
vcand110 cand110 0 0
xand110 aand110 band110 cand110 0 0 sand110 sand110 outand110 PTAND3_1
vsand111 sand111 0 {vdd}
vaand111 aand111 0 pwl(0 0 10n 0 10.05n {vdd})
vband111 band111 0 pwl(0 0 10n 0 10.05n {vdd})
vcand111 cand111 0 pwl(0 0 10n 0 10.05n {vdd})
xand111 aand111 band111 cand111 0 0 sand111 sand111 outand111 PTAND3_1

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
vandop andop 0 {vdd}
vaandop aandop 0 {vdd}
vbandop bandop 0 {vdd}
vcandop candop 0 {vdd}
xandop aandop bandop candop 0 0 andop andop outandop PTAND3_1

.control
* A state's figure counts the supply and every input source at VDD
op
let restored_op_pa = -(i(vop) + i(vaop) + i(vbop)) * 1e12
echo "restored_op_pa = $&restored_op_pa"
let and_restored_op_pa = -(i(vandop) + i(vaandop) + i(vbandop) + i(vcandop)) * 1e12
echo "and_restored_op_pa = $&and_restored_op_pa"
tran 1n 1.01u
meas tran s00 avg i(vs00) from=510n to=1010n
meas tran s01 avg i(vs01) from=510n to=1010n
meas tran b01 avg i(vb01) from=510n to=1010n
meas tran s10 avg i(vs10) from=510n to=1010n
meas tran a10 avg i(va10) from=510n to=1010n
meas tran s11 avg i(vs11) from=510n to=1010n
meas tran a11 avg i(va11) from=510n to=1010n
meas tran b11 avg i(vb11) from=510n to=1010n
meas tran sand000 avg i(vsand000) from=510n to=1010n
meas tran sand001 avg i(vsand001) from=510n to=1010n
meas tran cand001 avg i(vcand001) from=510n to=1010n
meas tran sand010 avg i(vsand010) from=510n to=1010n
meas tran band010 avg i(vband010) from=510n to=1010n
meas tran sand011 avg i(vsand011) from=510n to=1010n
meas tran band011 avg i(vband011) from=510n to=1010n
meas tran cand011 avg i(vcand011) from=510n to=1010n
meas tran sand100 avg i(vsand100) from=510n to=1010n
meas tran aand100 avg i(vaand100) from=510n to=1010n
meas tran sand101 avg i(vsand101) from=510n to=1010n
meas tran aand101 avg i(vaand101) from=510n to=1010n
meas tran cand101 avg i(vcand101) from=510n to=1010n
meas tran sand110 avg i(vsand110) from=510n to=1010n
meas tran aand110 avg i(vaand110) from=510n to=1010n
meas tran band110 avg i(vband110) from=510n to=1010n
meas tran sand111 avg i(vsand111) from=510n to=1010n
meas tran aand111 avg i(vaand111) from=510n to=1010n
meas tran band111 avg i(vband111) from=510n to=1010n
meas tran cand111 avg i(vcand111) from=510n to=1010n
meas tran sinv0 avg i(vi0) from=510n to=1010n
meas tran sinv1 avg i(vi1) from=510n to=1010n
meas tran ainv1 avg i(vai1) from=510n to=1010n
meas tran x_high find v(x11.x) at=1010n
meas tran x_low find v(x10.x) at=1010n
meas tran abc_high find v(xand111.abc) at=1010n
let state00_pa = -s00 * 1e12
let state01_pa = -(s01 + b01) * 1e12
let state10_pa = -(s10 + a10) * 1e12
let state11_pa = -(s11 + a11 + b11) * 1e12
let state_and000_pa = -(sand000) * 1e12
let state_and001_pa = -(sand001 + cand001) * 1e12
let state_and010_pa = -(sand010 + band010) * 1e12
let state_and011_pa = -(sand011 + band011 + cand011) * 1e12
let state_and100_pa = -(sand100 + aand100) * 1e12
let state_and101_pa = -(sand101 + aand101 + cand101) * 1e12
let state_and110_pa = -(sand110 + aand110 + band110) * 1e12
let state_and111_pa = -(sand111 + aand111 + band111 + cand111) * 1e12
let nand_worst_pa = max(max(state00_pa, state01_pa), max(state10_pa, state11_pa))
let and_worst_pa = max(max(max(state_and000_pa, state_and001_pa), max(state_and010_pa, state_and011_pa)), max(max(state_and100_pa, state_and101_pa), max(state_and110_pa, state_and111_pa)))
let worst_pa = max(nand_worst_pa, and_worst_pa)
let inverter_pa = -(sinv0 + sinv1 + ainv1) / 2 * 1e12
let ratio = worst_pa / inverter_pa
echo "state00_pa = $&state00_pa"
echo "state01_pa = $&state01_pa"
echo "state10_pa = $&state10_pa"
echo "state11_pa = $&state11_pa"
echo "state_and000_pa = $&state_and000_pa"
echo "state_and001_pa = $&state_and001_pa"
echo "state_and010_pa = $&state_and010_pa"
echo "state_and011_pa = $&state_and011_pa"
echo "state_and100_pa = $&state_and100_pa"
echo "state_and101_pa = $&state_and101_pa"
echo "state_and110_pa = $&state_and110_pa"
echo "state_and111_pa = $&state_and111_pa"
echo "nand_worst_pa = $&nand_worst_pa"
echo "and_worst_pa = $&and_worst_pa"
echo "worst_pa = $&worst_pa"
echo "inverter_pa = $&inverter_pa"
echo "ratio = $&ratio"
.endc
.end
