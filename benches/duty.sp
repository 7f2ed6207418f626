* Divide-by-2 cells: output duty cycle from a 100 MHz clock of 50 % duty, 50 ps input slew and 5 fF load
.param ramp={50p / 0.6} period=10n

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vclk clk 0 pulse(0 {vdd} 1n {ramp} {ramp} {period / 2 - ramp} {period})

* Release reset at 18 ns, while CLK is low and 3 ns before its third rising edge, so that no
* clock edge overlaps the release.
vreset reset_b 0 pwl(0 0 18n 0 {18n + ramp} {vdd})

* drive 1: 5 fF
xd1 clk reset_b vgnd vgnd vpwr vpwr q1 mesa_clk__div2_1
c1 q1 0 5f

.tran 10p 86n

* third output period after reset
.meas tran d1_high trig v(q1) val={vdd / 2} rise=3 targ v(q1) val={vdd / 2} fall=3
.meas tran d1_period trig v(q1) val={vdd / 2} rise=3 targ v(q1) val={vdd / 2} rise=4
.meas tran mesa_clk__div2_1_duty_pct param='d1_high / d1_period * 100'
.end
