uc_lcsa_x1 captures on the rising clock edge at 200 MHz

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* rising clock edges every 5 ns from 1 ns, on VDDL
vclk clkin 0 pulse({vddl} 0 {1n - 25p} 50p 50p 2.45n 5n)

* Each D repeats a five-bit word (00111 or 00011, and their complements) that changes
* 1.25 ns, a quarter period, before a rising edge, so every transition of D meets an edge.
vd0 d0in 0 pulse({vddl} 0 9.75n 50p 50p 14.95n 25n)
vd1 d1in 0 pulse(0 {vddl} 9.75n 50p 50p 14.95n 25n)
vd2 d2in 0 pulse({vddl} 0 14.75n 50p 50p 9.95n 25n)
vd3 d3in 0 pulse(0 {vddl} 14.75n 50p 50p 9.95n 25n)

* CLK comes from an inverter of clock-buffer strength on VDDL, and each D from a small one.
xclk clk clkin vddl 0 sg13g2_inv_4
xd0 d0 d0in vddl 0 sg13g2_inv_1
xd1 d1 d1in vddl 0 sg13g2_inv_1
xd2 d2 d2in vddl 0 sg13g2_inv_1
xd3 d3 d3in vddl 0 sg13g2_inv_1
xf0 q0 d0 clk vdd vddl 0 uc_lcsa_x1
xf1 q1 d1 clk vdd vddl 0 uc_lcsa_x1
xf2 q2 d2 clk vdd vddl 0 uc_lcsa_x1
xf3 q3 d3 clk vdd vddl 0 uc_lcsa_x1
cq0 q0 0 50f
cq1 q1 0 50f
cq2 q2 0 50f
cq3 q3 0 50f

* each flop starts holding its word's last bit, the opposite of the bit at its first edge, so that edge writes
.ic v(q0)={vdd} v(xf0.qb)=0 v(q1)=0 v(xf1.qb)={vdd}
.ic v(q2)={vdd} v(xf2.qb)=0 v(q3)=0 v(xf3.qb)={vdd}

.tran 5p 81n

* D is read at each rising edge's 50% point and Q 100 ps before the next one. A capture is right when
* Q lies within 10% of VDDH of the rail that D stood at. Each reading is removed before it is taken, so
* that a failed one leaves its capture uncounted, and the deck then exits 1 without printing errors.
.control
run
let errors = 0
let captures = 0
let edge = 0
while edge < 16
  let atedge = 1e-9 + edge * 5e-9
  let reading = atedge + 4.9e-9
  foreach flop 0 1 2 3
    unlet d_at_edge q_before_next_edge wrong
    meas tran d_at_edge find v(d$flop) at=$&atedge
    meas tran q_before_next_edge find v(q$flop) at=$&reading
    let wrong = ((d_at_edge gt v(vddl)[0] / 2) and (q_before_next_edge lt 0.9 * v(vdd)[0])) or ((d_at_edge lt v(vddl)[0] / 2) and (q_before_next_edge gt 0.1 * v(vdd)[0]))
    let errors = errors + wrong
    let captures = captures + 1 + 0 * wrong
  end
  let edge = edge + 1
end
if captures eq 64
  echo "errors = $&errors"
else
  echo "read $&captures of 64 captures"
  quit 1
end
.endc

.end
