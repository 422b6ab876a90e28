uc_pgen2_x1 pulses after both clock edges with four flops on P

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* the generator and its clock driver each have a supply of their own, so that their energy is measured
* apart from the flops, which stay on vdd
vgenerator vddgenerator 0 {vdd}
vdriver vdddriver 0 {vdd}

* clock rises at 0.2 ns and falls at 2.2 ns, D held low
* CLK comes from an inverter of clock-buffer strength, as a clock tree would drive it.
vclk clkin 0 pulse({vdd} 0 0.2n 50p 50p 1.95n 4n)
xclk clk clkin vdddriver 0 sg13g2_inv_4
xd d vddl vddl 0 sg13g2_inv_1

xpgen p clk vddgenerator 0 uc_pgen2_x1
cwire p 0 10f
xf0 q0 d p vdd vddl 0 uc_lcfff_x1
xf1 q1 d p vdd vddl 0 uc_lcfff_x1
xf2 q2 d p vdd vddl 0 uc_lcfff_x1
xf3 q3 d p vdd vddl 0 uc_lcfff_x1
cq0 q0 0 50f
cq1 q1 0 50f
cq2 q2 0 50f
cq3 q3 0 50f

* a second generator with the same load takes CLK with the slowest edges it is rated for, 100 ps from 20
* to 80% (review finding G2), as linear ramps of 100 ps / 0.6, so that its pulses are judged there too
.param clk_ramp = {100p / 0.6}
vramp ramp 0 pulse(0 {vdd} {0.25n - clk_ramp / 2} {clk_ramp} {clk_ramp} {2n - clk_ramp} 4n)
xramp pramp ramp vdd 0 uc_pgen2_x1
cwireramp pramp 0 10f
xr0 qr0 d pramp vdd vddl 0 uc_lcfff_x1
xr1 qr1 d pramp vdd vddl 0 uc_lcfff_x1
xr2 qr2 d pramp vdd vddl 0 uc_lcfff_x1
xr3 qr3 d pramp vdd vddl 0 uc_lcfff_x1
cqr0 qr0 0 50f
cqr1 qr1 0 50f
cqr2 qr2 0 50f
cqr3 qr3 0 50f

.tran 2p 4.2n

.meas tran rise_start when v(p)={vdd / 2} rise=1 from=0.2n to=2.2n
.meas tran rise_end when v(p)={vdd / 2} fall=1 from=0.2n to=2.2n
.meas tran rise_peak max v(p) from=0.2n to=2.2n
.meas tran fall_start when v(p)={vdd / 2} rise=1 from=2.2n to=4.2n
.meas tran fall_end when v(p)={vdd / 2} fall=1 from=2.2n to=4.2n
.meas tran fall_peak max v(p) from=2.2n to=4.2n
.meas tran width_ps param='min(rise_end - rise_start, fall_end - fall_start) * 1e12'
.meas tran width_max_ps param='max(rise_end - rise_start, fall_end - fall_start) * 1e12'
.meas tran height_pct param='min(rise_peak, fall_peak) / vdd * 100'

* end of each pulse after the CLK edge at the generator's pin
.meas tran clk_rise when v(clk)={vdd / 2} rise=1 from=0.2n to=2.2n
.meas tran clk_fall when v(clk)={vdd / 2} fall=1 from=2.2n to=4.2n
.meas tran end_ps param='max(rise_end - clk_rise, fall_end - clk_fall) * 1e12'

* energy of one clock period from the clock input's falling edge to its next one, which starts at 4.2 ns
.meas tran charge_generator integ i(vgenerator) from=0.2n to=4.2n
.meas tran charge_driver integ i(vdriver) from=0.2n to=4.2n
.meas tran energy_generator_fj param='-charge_generator * vdd * 1e15'
.meas tran energy_driver_fj param='-charge_driver * vdd * 1e15'
.meas tran energy_fj param='energy_generator_fj + energy_driver_fj'

* The pulses of the generator on the ramps are measured after the run, because the pulse rows judge each
* figure printed under their names and so these are printed under the same ones. The deck quits after
* them, because in batch mode ngspice would otherwise run the circuit a second time.
.control
run
let half = v(vdd)[0] / 2
meas tran ramp_rise_start when v(pramp)=$&half rise=1 from=0.2n to=2.2n
meas tran ramp_rise_end when v(pramp)=$&half fall=1 from=0.2n to=2.2n
meas tran ramp_rise_peak max v(pramp) from=0.2n to=2.2n
meas tran ramp_fall_start when v(pramp)=$&half rise=1 from=2.2n to=4.2n
meas tran ramp_fall_end when v(pramp)=$&half fall=1 from=2.2n to=4.2n
meas tran ramp_fall_peak max v(pramp) from=2.2n to=4.2n
let rise_width = ramp_rise_end - ramp_rise_start
let fall_width = ramp_fall_end - ramp_fall_start
let narrower = (rise_width lt fall_width) * rise_width + (rise_width ge fall_width) * fall_width
let wider = rise_width + fall_width - narrower
let lower = (ramp_rise_peak lt ramp_fall_peak) * ramp_rise_peak + (ramp_rise_peak ge ramp_fall_peak) * ramp_fall_peak
let later = ramp_rise_end - 0.25e-9
let fall_after = ramp_fall_end - 2.25e-9
let later = (later gt fall_after) * later + (later le fall_after) * fall_after
let width_ps_ramp = narrower * 1e12
let width_max_ps_ramp = wider * 1e12
let height_pct_ramp = lower / v(vdd)[0] * 100
let end_ps_ramp = later * 1e12
echo "width_ps = $&width_ps_ramp"
echo "width_max_ps = $&width_max_ps_ramp"
echo "height_pct = $&height_pct_ramp"
echo "ramp_end_ps = $&end_ps_ramp"
quit
.endc

.end
