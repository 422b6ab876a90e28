pgen2 pulse width and height with four flops on P

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* clock and data drivers
vclkin clkin 0 pulse(0 {vdd} 0.2n 30p 30p 1n 2n)
xclkdrv clk clkin vdd 0 sg13g2_inv_1
xddrv d 0 vddl 0 sg13g2_inv_1

xpgen p clk vdd 0 uc_pgen2_x1
xf0 q0 d p vdd vddl 0 uc_lcfff_x1
xf1 q1 d p vdd vddl 0 uc_lcfff_x1
xf2 q2 d p vdd vddl 0 uc_lcfff_x1
xf3 q3 d p vdd vddl 0 uc_lcfff_x1
cwire p 0 10f
cq0 q0 0 50f
cq1 q1 0 50f
cq2 q2 0 50f
cq3 q3 0 50f

.tran 2p 2.2n
.meas tran rise_up when v(p)={0.5*vdd} rise=1 from=0.2n to=1.2n
.meas tran rise_down when v(p)={0.5*vdd} fall=1 from=0.2n to=1.2n
.meas tran fall_up when v(p)={0.5*vdd} rise=1 from=1.2n to=2.2n
.meas tran fall_down when v(p)={0.5*vdd} fall=1 from=1.2n to=2.2n
.meas tran rise_peak max v(p) from=0.2n to=1.2n
.meas tran fall_peak max v(p) from=1.2n to=2.2n
.end
