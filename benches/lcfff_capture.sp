uc_lcfff_x1 captures on both clock edges at 100 MHz

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvddllow vddllow 0 {vddl - 0.05}

* clock edges every 5 ns from 1 ns, the first one rising
vclk clkin 0 pulse({vdd} 0 1n 50p 50p 4.95n 10n)

* Each D repeats a five-bit word (00111 or 00011, and their complements) that changes
* 2.5 ns before an edge. An odd word length swaps the edge that each bit meets from
* one word to the next, so every transition of D reaches both clock edges.
vd0 d0in 0 pulse({vddl} 0 8.5n 50p 50p 14.95n 25n)
vd1 d1in 0 pulse(0 {vddl} 8.5n 50p 50p 14.95n 25n)
vd2 d2in 0 pulse({vddl} 0 13.5n 50p 50p 9.95n 25n)
vd3 d3in 0 pulse(0 {vddl} 13.5n 50p 50p 9.95n 25n)
vd0low d0inlow 0 pulse({vddl - 0.05} 0 8.5n 50p 50p 14.95n 25n)
vd1low d1inlow 0 pulse(0 {vddl - 0.05} 8.5n 50p 50p 14.95n 25n)
vd2low d2inlow 0 pulse({vddl - 0.05} 0 13.5n 50p 50p 9.95n 25n)
vd3low d3inlow 0 pulse(0 {vddl - 0.05} 13.5n 50p 50p 9.95n 25n)

* CLK comes from an inverter of clock-buffer strength, as a clock tree would drive it.
.subckt workload clkin d0in d1in d2in d3in q0 q1 q2 q3 d0 d1 d2 d3 vdd vddl
xclk clk clkin vdd 0 sg13g2_inv_4
xd0 d0 d0in vddl 0 sg13g2_inv_1
xd1 d1 d1in vddl 0 sg13g2_inv_1
xd2 d2 d2in vddl 0 sg13g2_inv_1
xd3 d3 d3in vddl 0 sg13g2_inv_1
xpgen p clk vdd 0 uc_pgen2_x1
cwire p 0 10f
xf0 q0 d0 p vdd vddl 0 uc_lcfff_x1
xf1 q1 d1 p vdd vddl 0 uc_lcfff_x1
xf2 q2 d2 p vdd vddl 0 uc_lcfff_x1
xf3 q3 d3 p vdd vddl 0 uc_lcfff_x1
cq0 q0 0 50f
cq1 q1 0 50f
cq2 q2 0 50f
cq3 q3 0 50f
.ends

* the same workload at the corner's VDDL and 50 mV below it
xnominal clkin d0in d1in d2in d3in q0 q1 q2 q3 d0 d1 d2 d3 vdd vddl workload
xlow clkin d0inlow d1inlow d2inlow d3inlow qlow0 qlow1 qlow2 qlow3 dlow0 dlow1 dlow2 dlow3 vdd vddllow workload

* each flop starts holding its word's last bit, the opposite of the bit at its first edge, so that edge writes
.ic v(xnominal.xf0.s)={vdd} v(xnominal.xf0.qb)=0 v(xnominal.xf1.s)=0 v(xnominal.xf1.qb)={vdd}
.ic v(xnominal.xf2.s)={vdd} v(xnominal.xf2.qb)=0 v(xnominal.xf3.s)=0 v(xnominal.xf3.qb)={vdd}
.ic v(xlow.xf0.s)={vdd} v(xlow.xf0.qb)=0 v(xlow.xf1.s)=0 v(xlow.xf1.qb)={vdd}
.ic v(xlow.xf2.s)={vdd} v(xlow.xf2.qb)=0 v(xlow.xf3.s)=0 v(xlow.xf3.qb)={vdd}

.tran 100p 161n

* D is sampled at each clock edge and Q 4.8 ns later, on the 100 ps grid of linearize
.control
run
linearize
let errors = 0
let errors_low_vddl = 0
let edge = 0
while edge < 32
  let atedge = 10 + edge * 50
  let late = atedge + 48
  foreach flop 0 1 2 3
    if (v(d$flop)[atedge] > v(vddl)[0] / 2) ne (v(q$flop)[late] > v(vdd)[0] / 2)
      let errors = errors + 1
    end
    if (v(dlow$flop)[atedge] > v(vddllow)[0] / 2) ne (v(qlow$flop)[late] > v(vdd)[0] / 2)
      let errors_low_vddl = errors_low_vddl + 1
    end
  end
  let edge = edge + 1
end
echo "errors = $&errors"
echo "errors_low_vddl = $&errors_low_vddl"
.endc

.end
