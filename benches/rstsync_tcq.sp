arden_rstsync_1 clock-to-Q after reset release, 1 ns before the CLK edge that takes the first 1, over mismatch

vvdd VDD 0 {vdd}
vvss VSS 0 0
xdut CLK RESET_B Q VDD VSS arden_rstsync_1
cq Q 0 5f

* CLOCK
* 0.1 ns ramps (60 ps from 20 to 80 %), rising at 1, 3, 5 and 7 ns
vclk CLK 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 0.9n 2n)

* RESET
* released at 2 ns: the first stage takes its tied 1 at 3 ns and Q rises at 5 ns. 1 ns is about five times
* the recovery of RESET_B at slow, so the figure is the ordinary delay.
vreset RESET_B 0 pwl(0 0 1.95n 0 2.05n {vdd})

.tran 5p 6.5n 0 5p

* CLOCK TO Q, CLK AND Q AT HALF SWING
.meas tran tcq trig v(CLK) val={vdd/2} rise=3 targ v(Q) val={vdd/2} rise=1
.meas tran tcq_ps param='tcq*1e12'
.end
