* Output buffer testbench
.include header.spice
.include cells.spice

* supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* ring output stand-in
* An 8 GHz pulse with 12 ps edges goes through 100 ohm and a 4-fin inverter into
* a copy of the ring's output inverter (6 P, 4 N fins), which also drives 3.5 fF
* standing in for the divider and retimer clock inputs.
Vclk src 0 pulse(0 {vdd} 0 12p 12p 50.5p 125p)
Rsrc src sin 100
Npr ckb sin vdrv vdrv pmos_lvt l=20n nfin=4
Nnr ckb sin 0 0 nmos_lvt l=20n nfin=4
Npr2 ck ckb vdrv vdrv pmos_lvt l=20n nfin=6
Nnr2 ck ckb 0 0 nmos_lvt l=20n nfin=4
Cdiv ck 0 3.5f
Cw_ck ck 0 {cw}

* buffer under test
Xbuf ck ckp ckn vdd 0 outbuf

* sampler clock loads
Cldp ckp 0 30f
Cldn ckn 0 30f

.tran 1p 2n 0 1p

* swing and duty over the last eight cycles
.meas tran ckp_max max v(ckp) from=1n to=2n
.meas tran ckp_min min v(ckp) from=1n to=2n
.meas tran swing_mv param='(ckp_max-ckp_min)*1000'
.meas tran t_high trig v(ckp) val='vdd/2' rise=9 targ v(ckp) val='vdd/2' fall=9
.meas tran t_period trig v(ckp) val='vdd/2' rise=9 targ v(ckp) val='vdd/2' rise=10
.meas tran duty_pct param='100*t_high/t_period'
.meas tran t_high_in trig v(ck) val='vdd/2' rise=9 targ v(ck) val='vdd/2' fall=9
.meas tran ck_duty_pct param='100*t_high_in/t_period'

* skew and edges
.meas tran t_skew trig v(ckp) val='vdd/2' rise=9 targ v(ckn) val='vdd/2' fall=9
.meas tran skew_ps param='t_skew*1e12'
.meas tran t_skew_fall trig v(ckp) val='vdd/2' fall=9 targ v(ckn) val='vdd/2' rise=9
.meas tran skew_fall_ps param='t_skew_fall*1e12'
.meas tran t_rise trig v(ckp) val='0.2*vdd' rise=9 targ v(ckp) val='0.8*vdd' rise=9
.meas tran rise_ps param='t_rise*1e12'
.meas tran t_fall trig v(ckn) val='0.8*vdd' fall=9 targ v(ckn) val='0.2*vdd' fall=9
.meas tran fall_ps param='t_fall*1e12'
.meas tran t_delay trig v(ck) val='vdd/2' rise=9 targ v(ckp) val='vdd/2' rise=9
.meas tran delay_ps param='t_delay*1e12'

* block supply power, loads included
.meas tran i_avg avg i(Vdd) from=1n to=2n
.meas tran power_uw param='-i_avg*vdd*1e6'
.end
