Centring integrator testbench

Vdd vdd 0 {vdd}
.param mid={vdd/2}

* Drive vmid through the ladder's 3 kOhm
Vmids vmids 0 {mid}
Rmid vmids vmid {3k*rfac}

* Drive vt through the filter's 10 kOhm
* Steps of +10 and -10 mV give gm and offset, and +50 and -50 mV drive vtr to its ends.
Vts vts 0 PWL(0 {mid} 20u {mid} 20.01u {mid+0.01} 60u {mid+0.01} 60.01u {mid-0.01} 100u {mid-0.01}
+ 100.01u {mid+0.05} 1100u {mid+0.05} 1100.01u {mid-0.05} 3000u {mid-0.05} 3000.01u {mid})
Rvt vts vt {10k*rfac}

* Enable at 1 us, and hold until 20 us and again from 3000 us
Ven en 0 PWL(0 0 1u 0 1.01u {vdd})
Vhold hold 0 PWL(0 {vdd} 20u {vdd} 20.01u 0 3000u 0 3000.01u {vdd})

* Pace the time step across each logic edge
* Breakpoints every 10 ps for 40 ns keep the step small there. With a step of even 2 ns
* at these edges the transient stops with a too-small time step.
Vpace_en pace_en 0 PULSE(0 1 0.99u 10p 10p 10p 40p 1000)
Vpace_run pace_run 0 PULSE(0 1 19.99u 10p 10p 10p 40p 1000)
Vpace_hold pace_hold 0 PULSE(0 1 2999.99u 10p 10p 10p 40p 1000)
Rpace_en pace_en 0 1k
Rpace_run pace_run 0 1k
Rpace_hold pace_hold 0 1k

Xdut vt vmid hold en vtr vdd 0 track

* Load vtr with the ring's trim device
Vtrimd trimd 0 {vdd-0.25}
Ntrim trimd vtr 0 0 nmos_lvt l=40n nfin=48

* Tighten reltol, because the gm steps move vtr by only a few mV
.option reltol=1e-4
.tran 0.1u 3010u 0 1u

* Measure gm and offset from the slope of vtr
.meas tran vtr_p1 find v(vtr) at=30u
.meas tran vtr_p2 find v(vtr) at=60u
.meas tran vtr_m1 find v(vtr) at=70u
.meas tran vtr_m2 find v(vtr) at=100u
.meas tran slope_p param='(vtr_p2-vtr_p1)/30u'
.meas tran slope_m param='(vtr_m2-vtr_m1)/30u'
.meas tran sch_track_c_pf param='30*cfac'
.meas tran sch_track_gm_ns param='1e-3*sch_track_c_pf*(slope_p-slope_m)/0.02'
.meas tran sch_track_tau_us param='1e3*sch_track_c_pf/sch_track_gm_ns'
.meas tran sch_track_offset_mv param='-10*(slope_p+slope_m)/(slope_p-slope_m)'

* Measure the range with a 50 mV error
.meas tran vtr_hi_early find v(vtr) at=1050u
.meas tran sch_vtr_max_v find v(vtr) at=1100u
.meas tran vtr_lo_early find v(vtr) at=2950u
.meas tran sch_vtr_min_v find v(vtr) at=3000u

* Measure the slope lost near each end, referred to vt
.meas tran t_up_a when v(vtr)='mid+0.02' rise=1 td=100u
.meas tran t_up_b when v(vtr)='mid+0.03' rise=1 td=100u
.meas tran t_hi_a when v(vtr)='vdd-0.155' rise=1 td=100u
.meas tran t_hi_b when v(vtr)='vdd-0.145' rise=1 td=100u
.meas tran t_down_a when v(vtr)='mid+0.005' fall=1 td=1100u
.meas tran t_down_b when v(vtr)='mid-0.005' fall=1 td=1100u
.meas tran t_lo_a when v(vtr)=0.155 fall=1 td=1100u
.meas tran t_lo_b when v(vtr)=0.145 fall=1 td=1100u
.meas tran sch_track_end_hi_mv param='sch_track_c_pf*(0.01/(t_up_b-t_up_a)-0.01/(t_hi_b-t_hi_a))/sch_track_gm_ns'
.meas tran sch_track_end_lo_mv param='sch_track_c_pf*(0.01/(t_down_b-t_down_a)-0.01/(t_lo_b-t_lo_a))/sch_track_gm_ns'

* Measure hold settling from the low end, to within 1 mV of vmid
.meas tran t_hold_in when v(vtr)='mid-0.001' rise=1 td=3000u
.meas tran sch_hold_settle_ns param='(t_hold_in-3000u)*1e9'
.meas tran vtr_held_v find v(vtr) at=3010u

* Measure supply power while integrating and with en low
.meas tran sch_track_power_uw avg par('-1e6*vdd*i(Vdd)') from=30u to=100u
.meas tran sch_track_off_power_nw avg par('-1e9*vdd*i(Vdd)') from=0.2u to=0.9u
.end
