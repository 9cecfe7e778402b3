arden_sync2_1 clock-to-Q of a rising and a falling D, each 1 ns before the CLK edge that takes it, over mismatch

vvdd VDD 0 {vdd}
vvss VSS 0 0
xdut CLK D RESET_B Q VDD VSS arden_sync2_1
cq Q 0 5f

* CLOCK
* 0.1 ns ramps (60 ps from 20 to 80 %), rising at 1, 3, 5, 7 and 9 ns
vclk CLK 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 0.9n 2n)

* DATA
* rises at 2 ns, taken into the first stage at 3 ns and into Q at 5 ns; falls at 6 ns, into Q at 9 ns.
* 1 ns is about three times the setup of the first stage at slow, so the figure is the ordinary delay.
vd D 0 pwl(0 0 1.95n 0 2.05n {vdd} 5.95n {vdd} 6.05n 0)

* RESET
vreset RESET_B 0 pwl(0 0 0.3n 0 0.35n {vdd})

.tran 5p 10.5n 0 5p

* CLOCK TO Q, CLK AND Q AT HALF SWING
.meas tran tcq_rise trig v(CLK) val={vdd/2} rise=3 targ v(Q) val={vdd/2} rise=1
.meas tran tcq_fall trig v(CLK) val={vdd/2} rise=5 targ v(Q) val={vdd/2} fall=1
.meas tran tcq_rise_ps param='tcq_rise*1e12'
.meas tran tcq_fall_ps param='tcq_fall*1e12'
.meas tran tcq_ps param='max(tcq_rise, tcq_fall)*1e12'
.end
