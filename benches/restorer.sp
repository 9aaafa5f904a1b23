* PTNAND2_1 and PTAND3_1 restorers: the pass node against one pull path at a time, and the output's flip

* PTNAND2_1 pull paths with Y held low: MPASS with B pulled low by INV_1, then MLOW alone
vdd vdd 0 {vdd}
vgnd gnd_ 0 0
vhigh high 0 {vdd}
vlow low 0 0
xpass_drive high gnd_ gnd_ vdd vdd b_pass INV_1
xpass high b_pass gnd_ gnd_ vdd vdd y_pass PTNAND2_1
vy_pass y_pass 0 0
xlow_drive low gnd_ gnd_ vdd vdd b_low INV_1
xlow low b_low gnd_ gnd_ vdd vdd y_low PTNAND2_1
vy_low y_low 0 0

* PTAND3_1 pull paths with the inner abc_n held low, since its restorer's gate
* is no pin: MPASSA and MPASSB with C pulled low by INV_1, MPASSA and MLOWB,
* then MLOWA alone
xand_pass_drive high gnd_ gnd_ vdd vdd c_pass INV_1
xand_pass high high c_pass gnd_ gnd_ vdd vdd x_pass PTAND3_1
vand_pass xand_pass.abc_n 0 0
xand_b high low high gnd_ gnd_ vdd vdd x_b PTAND3_1
vand_b xand_b.abc_n 0 0
xand_a low high high gnd_ gnd_ vdd vdd x_a PTAND3_1
vand_a xand_a.abc_n 0 0

* PTNAND2_1 flip: A high, B falls through INV_1, Y loaded by one INV_1
vin in 0 pwl(0 0 1n 0 1.05n {vdd})
xflip_drive in gnd_ gnd_ vdd vdd b_flip INV_1
xflip high b_flip gnd_ gnd_ vdd vdd y_flip PTNAND2_1
xflip_load y_flip gnd_ gnd_ vdd vdd load_flip INV_1

* PTAND3_1 flip: A and B high, C falls through INV_1, X loaded by one INV_1
xand_flip_drive in gnd_ gnd_ vdd vdd c_flip INV_1
xand_flip high high c_flip gnd_ gnd_ vdd vdd x_flip PTAND3_1
xand_flip_load x_flip gnd_ gnd_ vdd vdd load_and_flip INV_1

.control
op
let pass_fraction = v(xpass.x) / v(vdd)
let low_fraction = v(xlow.x) / v(vdd)
let and_pass_fraction = v(xand_pass.abc) / v(vdd)
let and_b_fraction = v(xand_b.abc) / v(vdd)
let and_a_fraction = v(xand_a.abc) / v(vdd)
let and_fraction = max(and_pass_fraction, max(and_b_fraction, and_a_fraction))
let x_fraction = max(max(pass_fraction, low_fraction), and_fraction)
echo "pass_fraction = $&pass_fraction"
echo "low_fraction = $&low_fraction"
echo "and_pass_fraction = $&and_pass_fraction"
echo "and_b_fraction = $&and_b_fraction"
echo "and_a_fraction = $&and_a_fraction"
echo "x_fraction = $&x_fraction"
tran 2p 4n
let half = v(vdd)[0] / 2
let ninety = 0.9 * v(vdd)[0]
let ten = 0.1 * v(vdd)[0]
meas tran x_high find v(xflip.x) at=0.9n
meas tran x_low find v(xflip.x) at=4n
meas tran abc_high find v(xand_flip.abc) at=0.9n
meas tran abc_low find v(xand_flip.abc) at=4n
meas tran nand_flip trig v(in) val=$&half rise=1 targ v(y_flip) val=$&ninety rise=1
meas tran and_flip trig v(in) val=$&half rise=1 targ v(x_flip) val=$&ten fall=1
let nand_flip_ns = nand_flip * 1e9
let and_flip_ns = and_flip * 1e9
let flip_ns = max(nand_flip_ns, and_flip_ns)
echo "nand_flip_ns = $&nand_flip_ns"
echo "and_flip_ns = $&and_flip_ns"
echo "flip_ns = $&flip_ns"
.endc
.end
