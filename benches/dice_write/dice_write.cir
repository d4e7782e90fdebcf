gentle_dice_1 write bench, corner $corner
.lib $models/cornerMOSlv.lib mos_$corner
.include $netlist
.temp $temp
.param vdd=$vdd wn=$wn wp=$wp rdrive=$rdrive cload=$cload
.param tstart=$tstart slew=$slew high=$high tjudge=$tjudge

vdd vdd 0 {vdd}
vss vss 0 0

* latch holding 0, D pulled high through the driver
rhigh vdd dhigh {rdrive}
xhigh dhigh clk nck qhigh vdd vss gentle_dice_1
chigh qhigh 0 {cload}
.ic v(xhigh.n1)={vdd} v(xhigh.n2)=0 v(xhigh.n3)={vdd} v(xhigh.n4)=0

* latch holding 1, D pulled low through the driver
rlow dlow vss {rdrive}
xlow dlow clk nck qlow vdd vss gentle_dice_1
clow qlow 0 {cload}
.ic v(xlow.n1)=0 v(xlow.n2)={vdd} v(xlow.n3)=0 v(xlow.n4)={vdd}

* one clock pulse
vclk clk 0 pulse(0 {vdd} {tstart} {slew} {slew} {high} 1)
vnck nck 0 pulse({vdd} 0 {tstart} {slew} {slew} {high} 1)

.tran 5p {tjudge + 10p}

* state after CLK falls
.meas tran q_high find v(qhigh) at={tjudge}
.meas tran n2_high find v(xhigh.n2) at={tjudge}
.meas tran n4_high find v(xhigh.n4) at={tjudge}
.meas tran q_low find v(qlow) at={tjudge}
.meas tran n2_low find v(xlow.n2) at={tjudge}
.meas tran n4_low find v(xlow.n4) at={tjudge}

* clk rising to q settled within 10% of the rail
.meas tran clkq_rise trig v(clk) val={vdd/2} rise=1 targ v(qhigh) val={0.9*vdd} rise=1
.meas tran clkq_fall trig v(clk) val={vdd/2} rise=1 targ v(qlow) val={0.1*vdd} fall=1

.end
