* Delay cells: rising and falling delay at 50 ps input slew and the drive's load
.param ramp={50p / 0.6}

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 pwl(0 0 1n 0 {1n + ramp} {vdd} 6n {vdd} {6n + ramp} 0)

* drive 1: 5 fF
xd1 a vgnd vgnd vpwr vpwr x1 mesa_clk__delay_1
c1 x1 0 5f

.tran 1p 11n
.meas tran d1_rise trig v(a) val={vdd / 2} rise=1 targ v(x1) val={vdd / 2} rise=1
.meas tran d1_fall trig v(a) val={vdd / 2} fall=1 targ v(x1) val={vdd / 2} fall=1
.meas tran mesa_clk__delay_1_rise_ns param='d1_rise * 1e9'
.meas tran mesa_clk__delay_1_fall_ns param='d1_fall * 1e9'
.meas tran mesa_clk__delay_1_skew_ps param='abs(d1_rise - d1_fall) * 1e12'
.end
