uc_lcfff_x1 captures the D that stood at each clock edge while D changes 560 ps after it

* D may change this long after each CLK edge (50% to 50%), the budget of the architecture's
* section Circuits for CLK to P falling plus the flop's hold
.param data_change = 560p

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* CLK at the generator's pin with the slowest edges it is rated for, 100 ps from 20 to 80% (review
* finding G2), as linear ramps of 100 ps / 0.6, edges every 2.5 ns with 50% points from 1 ns
.param clk_ramp = {100p / 0.6}
vclk clk 0 pulse(0 {vdd} {1n - clk_ramp / 2} {clk_ramp} {clk_ramp} {2.5n - clk_ramp} 5n)

* D toggles at every edge for flops 0 and 1, so that every pulse writes the opposite of the stored bit,
* flop 0 a 1 on rising edges and a 0 on falling ones and flop 1 the reverse. For flops 2 and 3 D changes
* after every second edge, so that at every other edge the flop already holds D and D changes as P falls.
vd0 d0 0 pulse({vddl} 0 {1n + data_change - 25p} 50p 50p {2.5n - 50p} 5n)
vd1 d1 0 pulse(0 {vddl} {1n + data_change - 25p} 50p 50p {2.5n - 50p} 5n)
vd2 d2 0 pulse({vddl} 0 {3.5n + data_change - 25p} 50p 50p {5n - 50p} 10n)
vd3 d3 0 pulse(0 {vddl} {3.5n + data_change - 25p} 50p 50p {5n - 50p} 10n)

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

* each flop starts holding the opposite of the bit at its first edge
.ic v(xf0.s)=0 v(xf0.qb)={vdd} v(xf1.s)={vdd} v(xf1.qb)=0
.ic v(xf2.s)=0 v(xf2.qb)={vdd} v(xf3.s)={vdd} v(xf3.qb)=0

.tran 5p 41n

* D is read at each edge's 50% point and Q 100 ps before the next one. A capture is right when Q lies
* within 10% of VDDH of the rail that D stood at. Each reading is removed before it is taken, so that a
* failed one leaves its capture uncounted, and the deck then exits 1 without printing errors.
.control
run
let errors = 0
let captures = 0
let edge = 0
while edge < 16
  let atedge = 1e-9 + edge * 2.5e-9
  let reading = atedge + 2.4e-9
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
