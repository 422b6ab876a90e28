uc_lcsa_x1 VDDH current with D held at VDDL or at 0 and CLK held in either state

* Four flops, each on its own VDDH source, hold D at VDDL or 0 with CLK low or high at VDDL. A flop
* with CLK high has captured its D, so each starts holding its D, and the one with CLK low holds it too.
* The current that level conversion exists to prevent is a VDDH PMOS left partly on by a VDDL gate.
vvdd0 vdd0 0 {vdd}
vvdd1 vdd1 0 {vdd}
vvdd2 vdd2 0 {vdd}
vvdd3 vdd3 0 {vdd}
vvddl vddl 0 {vddl}
vhigh high 0 {vddl}

* flop 0: D high, CLK low; flop 1: D high, CLK high; flop 2: D low, CLK low; flop 3: D low, CLK high
xf0 q0 high 0 vdd0 vddl 0 uc_lcsa_x1
xf1 q1 high high vdd1 vddl 0 uc_lcsa_x1
xf2 q2 0 0 vdd2 vddl 0 uc_lcsa_x1
xf3 q3 0 high vdd3 vddl 0 uc_lcsa_x1
cq0 q0 0 50f
cq1 q1 0 50f
cq2 q2 0 50f
cq3 q3 0 50f

* The sense amplifier's DC solution with CLK high can sit at its metastable point, so its outputs start
* as evaluated, or precharged where CLK is low, beside the latch's state.
.ic v(q0)={vdd} v(xf0.qb)=0 v(xf0.sb)={vdd} v(xf0.rb)={vdd}
.ic v(q1)={vdd} v(xf1.qb)=0 v(xf1.sb)=0 v(xf1.rb)={vdd}
.ic v(q2)=0 v(xf2.qb)={vdd} v(xf2.sb)={vdd} v(xf2.rb)={vdd}
.ic v(q3)=0 v(xf3.qb)={vdd} v(xf3.sb)={vdd} v(xf3.rb)=0

.tran 1n 2u

* the currents at the end of the 2 us and the largest of them, printed only when all four were read
.control
run
let read = 0
foreach flop 0 1 2 3
  unlet current$flop
  meas tran current$flop find i(vvdd$flop) at=2u
  let read = read + 1 + 0 * current$flop
end
if read eq 4
  let vddh_static0_na = -current0 * 1e9
  let vddh_static1_na = -current1 * 1e9
  let vddh_static2_na = -current2 * 1e9
  let vddh_static3_na = -current3 * 1e9
  let vddh_static_na = vddh_static0_na
  if vddh_static1_na > vddh_static_na
    let vddh_static_na = vddh_static1_na
  end
  if vddh_static2_na > vddh_static_na
    let vddh_static_na = vddh_static2_na
  end
  if vddh_static3_na > vddh_static_na
    let vddh_static_na = vddh_static3_na
  end
  echo "vddh_static0_na = $&vddh_static0_na"
  echo "vddh_static1_na = $&vddh_static1_na"
  echo "vddh_static2_na = $&vddh_static2_na"
  echo "vddh_static3_na = $&vddh_static3_na"
  echo "vddh_static_na = $&vddh_static_na"
else
  echo "read $&read of 4 currents"
  quit 1
end
.endc

.end
