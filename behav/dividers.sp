* Behavioural divider chain

* delays from the clock edge, fitted to the transistor chain at tt
* The loop bench fits a corner's own in its run and includes them after this file.
* tspc2_delay is the mean of the rising (10.1 ps) and falling (16.0 ps) ck2 edges.
* div678_delay is counted from that mean, so ck8 rises 29.8 ps after the ring edge as in the transistors.
.param tspc2_delay=13.0p
.param div678_delay=15.7p
.param ms2_delay=16.3p
.param retimer_delay=21.4p

* output edge (10 to 90 %), gate delay and bridge lag
* XSPICE bridges and gates default to 1 ns, so every delay below is set.
* The input bridge sees a crossing about 2 ps late with time steps of a hundredth of a ring cycle, and div_lag takes that out.
.param div_edge=10p
.param div_tick=0.1p
.param div_lag=2.15p

* TSPC divide by two
.subckt div_tspc2_behav ck en ck2 vdd vss
Ain [ck en] [ckd end] div_tspc2_behav_adc
Atff end ckd NULL NULL q NULL div_tspc2_behav_tff
Aout [q] [ck2] div_tspc2_behav_dac
.model div_tspc2_behav_adc adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay={div_tick} fall_delay={div_tick})
.model div_tspc2_behav_tff d_tff(clk_delay={tspc2_delay-2*div_tick-div_edge/1.6-div_lag} rise_delay={div_tick} fall_delay={div_tick} ic=0)
.model div_tspc2_behav_dac dac_bridge(out_low=0 out_high={vdd} t_rise={div_edge/0.8} t_fall={div_edge/0.8})
.ends div_tspc2_behav

* Divide by six, seven or eight
.subckt div_678_behav ck2 nsel0 nsel1 ck8 vdd vss
Ain [ck2 nsel0 nsel1] [ckd n0 n1] div_678_behav_adc

* Johnson counter with the self-correcting third stage
Af1 d1 ckd NULL NULL q1 NULL div_678_behav_dff
Af2 q1 ckd NULL NULL q2 NULL div_678_behav_dff
Af3 d3 ckd NULL NULL q3 NULL div_678_behav_dff
Af4 q3 ckd NULL NULL q4 NULL div_678_behav_dff
Ag1 [q3 ~n1] t1 div_678_behav_and
Ag2 [n0 n1] t2 div_678_behav_or
Ag3 [q4 t2] t3 div_678_behav_and
Ag4 [t1 t3] d1 div_678_behav_nor
Ag5 [q1 q3] t4 div_678_behav_and
Ag6 [q2 t4] d3 div_678_behav_or

* half-cycle stage for divide by 7
Ah2 q1 ~ckd NULL NULL h2 NULL div_678_behav_dff
Ag7 [h2 n0] t5 div_678_behav_and
Ag8 [q1 t5] o div_678_behav_or
Aout [o] [ck8] div_678_behav_dac

.model div_678_behav_adc adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay={div_tick} fall_delay={div_tick})
.model div_678_behav_dff d_dff(clk_delay={div678_delay-4*div_tick-div_edge/1.6-div_lag} rise_delay={div_tick} fall_delay={div_tick} ic=0)
.model div_678_behav_and d_and(rise_delay={div_tick} fall_delay={div_tick})
.model div_678_behav_or d_or(rise_delay={div_tick} fall_delay={div_tick})
.model div_678_behav_nor d_nor(rise_delay={div_tick} fall_delay={div_tick})
.model div_678_behav_dac dac_bridge(out_low=0 out_high={vdd} t_rise={div_edge/0.8} t_fall={div_edge/0.8})
.ends div_678_behav

* Master-slave divide by two
.subckt div_ms2_behav ck8 di dq vdd vss
Ain [ck8] [ckd] div_ms2_behav_adc

* di toggles on the rising edge, dq copies it on the falling edge
Ai one ckd NULL NULL qi NULL div_ms2_behav_tff
Aq qi ~ckd NULL NULL qq NULL div_ms2_behav_dff
Aone one div_ms2_behav_high
Aout [qi qq] [di dq] div_ms2_behav_dac

.model div_ms2_behav_adc adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay={div_tick} fall_delay={div_tick})
.model div_ms2_behav_tff d_tff(clk_delay={ms2_delay-2*div_tick-div_edge/1.6-div_lag} rise_delay={div_tick} fall_delay={div_tick} ic=0)
.model div_ms2_behav_dff d_dff(clk_delay={ms2_delay-2*div_tick-div_edge/1.6-div_lag} rise_delay={div_tick} fall_delay={div_tick} ic=0)
.model div_ms2_behav_high d_pullup(load=0)
.model div_ms2_behav_dac dac_bridge(out_low=0 out_high={vdd} t_rise={div_edge/0.8} t_fall={div_edge/0.8})
.ends div_ms2_behav

* Divider retimer
.subckt retimer_behav ck ck2 di dq divi divib divq divqb vdd vss
Ain [ck ck2 di dq] [ckd c2d did dqd] retimer_behav_adc

* first pair, both edges of ck2
Air did c2d NULL NULL ir NULL retimer_behav_det
Aif did ~c2d NULL NULL fi NULL retimer_behav_det
Aqr dqd c2d NULL NULL qr NULL retimer_behav_det
Aqf dqd ~c2d NULL NULL qf NULL retimer_behav_det
Ami1 [c2d ir] mi1 retimer_behav_and
Ami2 [~c2d fi] mi2 retimer_behav_and
Ami [mi1 mi2] si retimer_behav_or
Amq1 [c2d qr] mq1 retimer_behav_and
Amq2 [~c2d qf] mq2 retimer_behav_and
Amq [mq1 mq2] sq retimer_behav_or

* second pair, ring clock
Ari si ckd NULL NULL ri rib retimer_behav_dff
Arq sq ckd NULL NULL rq rqb retimer_behav_dff
Aout [ri rib rq rqb] [divi divib divq divqb] retimer_behav_dac

.model retimer_behav_adc adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay={div_tick} fall_delay={div_tick})
.model retimer_behav_det d_dff(clk_delay={div_tick} rise_delay={div_tick} fall_delay={div_tick} ic=0)
.model retimer_behav_and d_and(rise_delay={div_tick} fall_delay={div_tick})
.model retimer_behav_or d_or(rise_delay={div_tick} fall_delay={div_tick})
.model retimer_behav_dff d_dff(clk_delay={retimer_delay-2*div_tick-div_edge/1.6-div_lag} rise_delay={div_tick} fall_delay={div_tick} ic=0)
.model retimer_behav_dac dac_bridge(out_low=0 out_high={vdd} t_rise={div_edge/0.8} t_fall={div_edge/0.8})
.ends retimer_behav
