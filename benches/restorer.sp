* PTNAND2_1 restorer: x against one pull path at a time, and the flip of Y

* Pull paths with Y held low: MPASS with B pulled low by INV_1, then MLOW alone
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

* Flip: A high, B falls through INV_1, Y loaded by one INV_1
vin in 0 pwl(0 0 1n 0 1.05n {vdd})
xflip_drive in gnd_ gnd_ vdd vdd b_flip INV_1
xflip high b_flip gnd_ gnd_ vdd vdd y_flip PTNAND2_1
xflip_load y_flip gnd_ gnd_ vdd vdd load_flip INV_1

.control
op
let pass_fraction = v(xpass.x) / v(vdd)
let low_fraction = v(xlow.x) / v(vdd)
let x_fraction = max(pass_fraction, low_fraction)
echo "pass_fraction = $&pass_fraction"
echo "low_fraction = $&low_fraction"
echo "x_fraction = $&x_fraction"
tran 2p 4n
let half = v(vdd)[0] / 2
let ninety = 0.9 * v(vdd)[0]
meas tran x_high find v(xflip.x) at=0.9n
meas tran x_low find v(xflip.x) at=4n
meas tran flip trig v(in) val=$&half rise=1 targ v(y_flip) val=$&ninety rise=1
let flip_ns = flip * 1e9
echo "flip_ns = $&flip_ns"
.endc
.end
