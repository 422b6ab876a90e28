uc_lcfff_x1 keeper fights as stack-to-keeper current ratios

* Each fight is judged at the lowest VDDL that the specification simulates, 50 mV below the
* corner's value, with the fought node held at VDDH/2. A current is the difference between a
* copy with the device under test on and a copy with it off, so no device is probed.
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl - 0.05}
vhigh high 0 {vdd}
vlow low 0 {vddl - 0.05}

* x keeper mp4 against the mn2-mn1-mn3 stack
xxstack q1 low high vdd vddl 0 uc_lcfff_x1
vxstack xxstack.x 0 {vdd / 2}
vsxstack xxstack.s 0 0
xxleak q2 low 0 vdd vddl 0 uc_lcfff_x1
vxleak xxleak.x 0 {vdd / 2}
vsxleak xxleak.s 0 0
xxkeeper q3 high 0 vdd vddl 0 uc_lcfff_x1
vxkeeper xxkeeper.x 0 {vdd / 2}
vsxkeeper xxkeeper.s 0 0

* s feedback mp6 against the mn5-mn4 stack
xsstack q4 0 high vdd vddl 0 uc_lcfff_x1
vsstack xsstack.s 0 {vdd / 2}
vqbsstack xsstack.qb 0 0
xskeeper q5 0 0 vdd vddl 0 uc_lcfff_x1
vskeeper xskeeper.s 0 {vdd / 2}
vqbskeeper xskeeper.qb 0 0

* mp3 against the feedback mn7
xsset q6 0 0 vdd vddl 0 uc_lcfff_x1
vsset xsset.s 0 {vdd / 2}
vxsset xsset.x 0 0
vqbsset xsset.qb 0 {vdd}
xshold q7 0 0 vdd vddl 0 uc_lcfff_x1
vshold xshold.s 0 {vdd / 2}
vxshold xshold.x 0 {vdd}
vqbshold xshold.qb 0 {vdd}

* a source current is positive where the cell pushes current into the held node
.control
op
let x_keeper_ratio = (i(vxleak) - i(vxstack)) / i(vxkeeper)
let s_keeper_ratio = (i(vskeeper) - i(vsstack)) / i(vskeeper)
let s_set_ratio = (i(vsset) - i(vshold)) / (-i(vshold))
echo "x_keeper_ratio = $&x_keeper_ratio"
echo "s_keeper_ratio = $&s_keeper_ratio"
echo "s_set_ratio = $&s_set_ratio"
.endc

.end
