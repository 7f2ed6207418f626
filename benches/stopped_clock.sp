* mesa_clk__mux2_1: recovery from a stopped A1 through RESET_B
.param ramp={50p / 0.6} period=10n

vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* run A0, falling at 6, 16, 26 ... ns, and hold A1 low for one pair of instances and high for the other
va0 a0 0 pulse(0 {vdd} 1n {ramp} {ramp} {period / 2 - ramp} {period})
va1_low a1_low 0 0
va1_high a1_high 0 {vdd}

* select the stopped A1 at 63 ns, return to A0 at 88 ns
vs s 0 pwl(0 0 63n 0 {63n + ramp} {vdd} 88n {vdd} {88n + ramp} 0)

* release the ordinary start at 8 ns, and pulse RESET_B low from 107 to 109 ns in every instance
vreset_start reset_start 0 pwl(0 0 8n 0 {8n + ramp} {vdd} 107n {vdd} {107n + ramp} 0 109n 0 {109n + ramp} {vdd})
vreset_held reset_held 0 pwl(0 {vdd} 107n {vdd} {107n + ramp} 0 109n 0 {109n + ramp} {vdd})

* ordinary start
xstart_low a0 a1_low reset_start s vgnd vgnd vpwr vpwr x_start_low mesa_clk__mux2_1
xstart_high a0 a1_high reset_start s vgnd vgnd vpwr vpwr x_start_high mesa_clk__mux2_1
cstart_low x_start_low 0 5f
cstart_high x_start_high 0 5f

* held select on the stopped side, no reset before the pulse
xheld_low a0 a1_low reset_held s vgnd vgnd vpwr vpwr x_held_low mesa_clk__mux2_1
xheld_high a0 a1_high reset_held s vgnd vgnd vpwr vpwr x_held_high mesa_clk__mux2_1
cheld_low x_held_low 0 5f
cheld_high x_held_high 0 5f

* Set the held select to 1 and also clear en1 (en1b and the master m2_12 of its stage at 1). Without a
* reset the operating point leaves the stopped side's flip-flops where the solver lands, and with only
* hs and hsb set the schematic came up with en1 high while A1 was held low. The transient runs without
* uic, so that .ic also reaches the other pieces of a net that rc extraction splits, through the operating point.
.ic v(xheld_low.hs)={vdd} v(xheld_low.hsb)=0 v(xheld_low.en1b)={vdd} v(xheld_low.m2_12)={vdd}
.ic v(xheld_high.hs)={vdd} v(xheld_high.hsb)=0 v(xheld_high.en1b)={vdd} v(xheld_high.m2_12)={vdd}

* Cap the step at 200 ps. On the schematic at tt this put X's edges within 8 ps of a run with a 10 ps
* step, and the run took 17 s against 42 s with a 50 ps cap.
.tran 50p 160n 0 200p

* held select before the start release, while waiting on A1 and after the pulse
.meas tran start_low_hs_4ns find v(xstart_low.hs) at=4n
.meas tran start_low_hs_100ns find v(xstart_low.hs) at=100n
.meas tran start_low_hs_150ns find v(xstart_low.hs) at=150n
.meas tran start_high_hs_4ns find v(xstart_high.hs) at=4n
.meas tran start_high_hs_100ns find v(xstart_high.hs) at=100n
.meas tran start_high_hs_150ns find v(xstart_high.hs) at=150n
.meas tran held_low_hs_4ns find v(xheld_low.hs) at=4n
.meas tran held_low_hs_100ns find v(xheld_low.hs) at=100n
.meas tran held_low_hs_150ns find v(xheld_low.hs) at=150n
.meas tran held_high_hs_4ns find v(xheld_high.hs) at=4n
.meas tran held_high_hs_100ns find v(xheld_high.hs) at=100n
.meas tran held_high_hs_150ns find v(xheld_high.hs) at=150n

* waveforms for the follow check, one vector a file
.control
run
wrdata a0.txt v(a0)
wrdata s.txt v(s)
wrdata reset_start.txt v(reset_start)
wrdata reset_held.txt v(reset_held)
wrdata x_start_low.txt v(x_start_low)
wrdata x_start_high.txt v(x_start_high)
wrdata x_held_low.txt v(x_held_low)
wrdata x_held_high.txt v(x_held_high)
quit
.endc
.end
