uc_lcfff_x1 VDDH current with D held at VDDL and P low, and X of the flop holding a 0

* Two flops hold a 0 and a 1 with D high and P low, each on its own VDDH source. In the flop
* holding a 0, MP1 and MP2 are both off at a high VDDL and the keeper MP4 alone holds X.
vvdd0 vdd0 0 {vdd}
vvdd1 vdd1 0 {vdd}
vvddl vddl 0 {vddl}
vd d 0 {vddl}
vp p 0 0

xf0 q0 d p vdd0 vddl 0 uc_lcfff_x1
xf1 q1 d p vdd1 vddl 0 uc_lcfff_x1
cq0 q0 0 50f
cq1 q1 0 50f

.ic v(xf0.s)=0 v(xf0.qb)={vdd} v(xf0.x)={vdd} v(xf1.s)={vdd} v(xf1.qb)=0 v(xf1.x)={vdd}

.tran 1n 2u

* the currents at the end of the 2 us and the least X over it
.control
run
meas tran current0 find i(vvdd0) at=2u
meas tran current1 find i(vvdd1) at=2u
meas tran x_least min v(xf0.x) from=0 to=2u
let vddh_static0_na = -current0 * 1e9
let vddh_static1_na = -current1 * 1e9
let vddh_static_na = vddh_static0_na
if vddh_static1_na > vddh_static0_na
  let vddh_static_na = vddh_static1_na
end
let x_least_pct = x_least / v(vdd0)[0] * 100
echo "vddh_static0_na = $&vddh_static0_na"
echo "vddh_static1_na = $&vddh_static1_na"
echo "vddh_static_na = $&vddh_static_na"
echo "x_least_pct = $&x_least_pct"
.endc

.end
