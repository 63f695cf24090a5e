refiq testbench
.include header.spice
.include cells.spice

* Supplies, one per case
Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vdd3 vdd3 0 {vdd}
Vdd4 vdd4 0 {vdd}

* Enables from a logic output
Ven enable 0 {vdd}
Ren enable en_high 1k
Rdis en_low 0 1k
Vrise rising 0 pwl(0 0 40n 0 40.05n {vdd})
Rrise rising en_rise 1k

* 250 MHz sine behind 50 ohm, 0.2 and 0.7 V peak to peak
Vsa sine_small 0 sin(0 0.1 250meg)
Rsa sine_small ref1 50
Vsb sine_large 0 sin(0 0.35 250meg)
Rsb sine_large ref2 50
Vsc sine_off 0 sin(0 0.1 250meg)
Rsc sine_off ref3 50
Vsd sine_rise 0 sin(0 0.35 250meg)
Rsd sine_rise ref4 50

X1 ref1 en_high i1 ib1 q1 qb1 k1 vdd1 0 refiq
X2 ref2 en_high i2 ib2 q2 qb2 k2 vdd2 0 refiq
X3 ref3 en_low i3 ib3 q3 qb3 k3 vdd3 0 refiq
X4 ref4 en_rise i4 ib4 q4 qb4 k4 vdd4 0 refiq

* Phase detector switches on every phase, the frequency detector on refi, logic on clk
Cli1 i1 0 3f
Clib1 ib1 0 2f
Clq1 q1 0 2f
Clqb1 qb1 0 2f
Clk1 k1 0 3f
Cli2 i2 0 3f
Clib2 ib2 0 2f
Clq2 q2 0 2f
Clqb2 qb2 0 2f
Clk2 k2 0 3f
Cli3 i3 0 3f
Clib3 ib3 0 2f
Clq3 q3 0 2f
Clqb3 qb3 0 2f
Clk3 k3 0 3f
Cli4 i4 0 3f
Clib4 ib4 0 2f
Clq4 q4 0 2f
Clqb4 qb4 0 2f
Clk4 k4 0 3f

* en rises at 40 ns on the fourth copy, and the logic releases the bias 512 ns later
* The duty integrators of the first two copies settle from their operating point within 150 ns.
.option method=trap
.tran 4p 560n 0 4p

* Read the last cycle at 0.2 V peak to peak
.meas tran per_small trig v(i1) val={vdd/2} rise=14 targ v(i1) val={vdd/2} rise=18
.meas tran ri_small when v(i1)={vdd/2} rise=last
.meas tran fi_small when v(i1)={vdd/2} fall=last
.meas tran rq_small when v(q1)={vdd/2} rise=last
.meas tran fq_small when v(q1)={vdd/2} fall=last
.meas tran rk_small when v(k1)={vdd/2} rise=last
.meas tran fk_small when v(k1)={vdd/2} fall=last
.meas tran fib_small when v(ib1)={vdd/2} fall=last
.meas tran iq_deg_200mv param='360*((rq_small-ri_small)/(per_small/4)+(1-sgn(rq_small-ri_small))/2)'
.meas tran duty_i_200mv param='100*((fi_small-ri_small)/(per_small/4)+(1-sgn(fi_small-ri_small))/2)'
.meas tran duty_q_200mv param='100*((fq_small-rq_small)/(per_small/4)+(1-sgn(fq_small-rq_small))/2)'
.meas tran clk_duty_pct param='100*((fk_small-rk_small)/(per_small/4)+(1-sgn(fk_small-rk_small))/2)'
.meas tran clk_mhz param='4e-6/per_small'
.meas tran pair_skew_ps param='1e12*(fib_small-ri_small)'
.meas tran idd_small avg i(Vdd1) from=540n to=556n
.meas tran power_uw param='-1e6*vdd*idd_small'

* Read the last cycle at 0.7 V peak to peak
.meas tran per_large trig v(i2) val={vdd/2} rise=14 targ v(i2) val={vdd/2} rise=18
.meas tran ri_large when v(i2)={vdd/2} rise=last
.meas tran fi_large when v(i2)={vdd/2} fall=last
.meas tran rq_large when v(q2)={vdd/2} rise=last
.meas tran fq_large when v(q2)={vdd/2} fall=last
.meas tran rk_large when v(k2)={vdd/2} rise=last
.meas tran fk_large when v(k2)={vdd/2} fall=last
.meas tran iq_deg_700mv param='360*((rq_large-ri_large)/(per_large/4)+(1-sgn(rq_large-ri_large))/2)'
.meas tran duty_i_700mv param='100*((fi_large-ri_large)/(per_large/4)+(1-sgn(fi_large-ri_large))/2)'
.meas tran duty_q_700mv param='100*((fq_large-rq_large)/(per_large/4)+(1-sgn(fq_large-rq_large))/2)'
.meas tran clk_duty_pct_700mv param='100*((fk_large-rk_large)/(per_large/4)+(1-sgn(fk_large-rk_large))/2)'
.meas tran idd_large avg i(Vdd2) from=540n to=556n
.meas tran power_uw_700mv param='-1e6*vdd*idd_large'

* Report the worse amplitude
.meas tran iq_deg param='abs(iq_deg_200mv-90) > abs(iq_deg_700mv-90) ? iq_deg_200mv : iq_deg_700mv'
.meas tran duty_err_pct param='max(max(abs(duty_i_200mv-50),abs(duty_q_200mv-50)),max(abs(duty_i_700mv-50),abs(duty_q_700mv-50)))'

* Check the clock with en low, and that refi stays still
.meas tran per_off trig v(k3) val={vdd/2} rise=10 targ v(k3) val={vdd/2} rise=14
.meas tran clk_en_low_mhz param='4e-6/per_off'
.meas tran refi_off_max max v(i3) from=40n to=560n
.meas tran refi_off_min min v(i3) from=40n to=560n
.meas tran refi_en_low_swing_mv param='1e3*(refi_off_max-refi_off_min)'
.meas tran idd_off avg i(Vdd3) from=540n to=556n
.meas tran power_en_low_uw param='-1e6*vdd*idd_off'

* Compare the integrators' operating point with their settled level
.meas tran bi_op_small find v(x1.bi) at=0
.meas tran bi_end_small avg v(x1.bi) from=540n to=556n
.meas tran op_offset_small_mv param='1e3*(bi_op_small-bi_end_small)'
.meas tran bi_op_large find v(x2.bi) at=0
.meas tran bi_end_large avg v(x2.bi) from=540n to=556n
.meas tran op_offset_large_mv param='1e3*(bi_op_large-bi_end_large)'
.meas tran bq_op_large find v(x2.bq) at=0
.meas tran bq_end_large avg v(x2.bq) from=540n to=556n
.meas tran op_offset_large_q_mv param='1e3*(bq_op_large-bq_end_large)'

* Read the duty after en rises, against the settled copy at the same amplitude
.meas tran r4a when v(i4)={vdd/2} rise=1 td=548n
.meas tran f4a when v(i4)={vdd/2} fall=1 td=548n
.meas tran r4b when v(i4)={vdd/2} rise=2 td=548n
.meas tran duty_i_en_512ns param='100*((f4a-r4a)/(r4b-r4a)+(1-sgn(f4a-r4a))/2)'
.meas tran en_settle_err_pct param='duty_i_en_512ns-duty_i_700mv'
.meas tran r4c when v(i4)={vdd/2} rise=1 td=240n
.meas tran f4c when v(i4)={vdd/2} fall=1 td=240n
.meas tran r4d when v(i4)={vdd/2} rise=2 td=240n
.meas tran duty_i_en_200ns param='100*((f4c-r4c)/(r4d-r4c)+(1-sgn(f4c-r4c))/2)'
.meas tran en_200ns_err_pct param='duty_i_en_200ns-duty_i_700mv'
.end
