fd testbench
.include header.spice
.include cells.spice

* Supplies, one per case
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vdd4 vdd4 0 {vdd}
Vdd5 vdd5 0 {vdd}
Ven enable 0 {vdd}
Ren enable en 1k

* Reference clock at 250 MHz, rising through vdd/2 at 1.01 ns and every 4 ns after
Vref refclk 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Rr1 refclk r1 200
Rr2 refclk r2 200
Rr3 refclk r3 200
Rr4 refclk r4 200
Rr5 refclk r5 200

* Divider 2 % slow (245 MHz), divq a quarter period behind divi
* The start phase puts the first rising divq sample near 37 ns.
Vis slow_i 0 pulse(0 {vdd} 1.2856n 20p 20p 2.0208n 4.0816n)
Vqs slow_q 0 pulse(0 {vdd} 2.3060n 20p 20p 2.0208n 4.0816n)
Ri1 slow_i di1 200
Rq1 slow_q dq1 200
Ri4 slow_i di4 200
Rq4 slow_q dq4 200

* Divider 2 % fast (255 MHz)
Vif fast_i 0 pulse(0 {vdd} 0.7255n 20p 20p 1.9408n 3.92157n)
Vqf fast_q 0 pulse(0 {vdd} 1.7059n 20p 20p 1.9408n 3.92157n)
Ri2 fast_i di2 200
Rq2 fast_q dq2 200
Ri5 fast_i di5 200
Rq5 fast_q dq5 200

* Divider locked, with divi chattering on the sampling point
* At tt the flops decide 8.3 ps ahead of the refi crossing, so divi rises 9.3 ps and 7.3 ps ahead in alternate cycles.
Vie lock_even 0 pulse(0 {vdd} 0.9907n 20p 20p 1.98n 8n)
Vio lock_i lock_even pulse(0 {vdd} 4.9927n 20p 20p 1.98n 8n)
Vql lock_q 0 pulse(0 {vdd} 2n 20p 20p 1.98n 4n)
Ri3 lock_i di3 200
Rq3 lock_q dq3 200

* Bias current, and the filter node held by a large capacitor
Ib1 0 ib1 10u
Ib2 0 ib2 10u
Ib3 0 ib3 10u
Ib4 0 ib4 10u
Ib5 0 ib5 10u
Vm1 vc1 hold1 0
Vm2 vc2 hold2 0
Vm3 vc3 hold3 0
Vm4 vc4 hold4 0
Vm5 vc5 hold5 0
Ch1 hold1 0 1n
Ch2 hold2 0 1n
Ch3 hold3 0 1n
Ch4 hold4 0 1n
Ch5 hold5 0 1n
.ic v(hold1)=0.35 v(hold2)=0.35 v(hold3)=0.35 v(hold4)=0.5 v(hold5)=0.2

X1 r1 di1 dq1 en ib1 vc1 bt1 vdd1 0 fd
X2 r2 di2 dq2 en ib2 vc2 bt2 vdd2 0 fd
X3 r3 di3 dq3 en ib3 vc3 bt3 vdd3 0 fd
X4 r4 di4 dq4 en ib4 vc4 bt4 vdd4 0 fd
X5 r5 di5 dq5 en ib5 vc5 bt5 vdd5 0 fd

* Logic input on beat
Cb1 bt1 0 2f
Cb2 bt2 0 2f
Cb3 bt3 0 2f
Cb4 bt4 0 2f
Cb5 bt5 0 2f

* A 10 Gohm shunt on every node gives the dynamic flop nodes a DC path, without which the operating point fails.
.option method=trap rshunt=1e10
.tran 3p 80n 0 3p

* Read the pump up (divider slow) over one reference cycle
.meas tran q_up integ i(Vm1) from=10n to=80n
.meas tran q_up_fc param='q_up*1e15'
.meas tran pump_up_ua_avg param='q_up/4n*1e6'
.meas tran pump_up_ua_peak max i(Vm1) from=10n to=80n
.meas tran beat_rise when v(bt1)={vdd/2} rise=1 td=10n
.meas tran beat_rise_ns param='1e9*beat_rise'

* Read the pump down (divider fast)
.meas tran q_dn integ i(Vm2) from=10n to=80n
.meas tran q_dn_fc param='q_dn*1e15'
.meas tran pump_dn_ua_avg param='-q_dn/4n*1e6'

* Check that the locked case never pumps
.meas tran q_lock integ i(Vm3) from=10n to=80n
.meas tran q_lock_fc param='q_lock*1e15'
.meas tran lock_sample_avg avg v(x3.a) from=10n to=80n
.meas tran lock_chatter_pct param='100*lock_sample_avg/vdd'
.meas tran lock_beat_max max v(bt3) from=10n to=80n
.meas tran lock_beat_mv param='1e3*lock_beat_max'
.meas tran idd_lock avg i(Vdd3) from=10n to=80n
.meas tran power_uw param='-1e6*vdd*idd_lock'
.meas tran ib_level find v(ib3) at=20n
.meas tran ib_mv param='1e3*ib_level'

* Check the pump at the ends of the filter window
.meas tran q_up_top integ i(Vm4) from=10n to=80n
.meas tran pump_up_ua_avg_vc500 param='q_up_top/4n*1e6'
.meas tran q_dn_bottom integ i(Vm5) from=10n to=80n
.meas tran pump_dn_ua_avg_vc200 param='-q_dn_bottom/4n*1e6'
.end
