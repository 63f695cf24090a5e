* Ring oscillator testbench
.include header.spice
.include cells.spice

* supplies
Vdd vdd 0 {vdd}
Vld vld 0 {vdd}

* controls
* Band 6 holds 8 GHz near the window centre at tt. en is high in the operating point, so the
* filtered bias lines start settled, and the ring starts from n3 held high there.
Ven en 0 {vdd}
Vhold hold 0 0
Vb0 band0 0 0
Vb1 band1 0 {vdd}
Vb2 band2 0 {vdd}
Vb3 band3 0 0
Vb4 band4 0 0

* tuning voltage steps, trim at mid-range
Vt vt 0 pwl(0 0.30 2.0n 0.30 2.01n 0.35 3.6n 0.35 3.61n 0.40 5.2n 0.40)
Vtr vtr 0 {vdd/2}

* fixed share from the bias block, enabled from the start so that its filtered gate is settled
Vbias vbias 0 {vdd}
Vben ben 0 {vdd}
Xbias ben ibn ibp ib_tia ib_fd ib_ed ibr vlo vmid vhi vbias 0 bias

* ring under test
Xring vt vtr en hold ibr band0 band1 band2 band3 band4 ck vdd 0 ring

* loads on ck
* The TSPC divider is placed as its own load on a separate supply. The output buffer
* input and the retimer clock are stood in by their gate loads.
Xdiv ck vld ck2 vld 0 div_tspc2
Cck2 ck2 0 2f
Cobuf ck 0 1f
Cretime ck 0 2f

.ic v(xring.n3)={vdd}
.tran 2p 5.2n 0 2p

* frequency at each step, eight periods after the bias node settles
* The mirror node settles with a time constant of about 0.25 ns, so the first step waits 0.9 ns and the others 0.4 ns.
.meas tran ta1 when v(ck)='vdd/2' rise=1 td=0.9n
.meas tran tb1 when v(ck)='vdd/2' rise=9 td=0.9n
.meas tran ta2 when v(ck)='vdd/2' rise=1 td=2.4n
.meas tran tb2 when v(ck)='vdd/2' rise=9 td=2.4n
.meas tran ta3 when v(ck)='vdd/2' rise=1 td=4.0n
.meas tran tb3 when v(ck)='vdd/2' rise=9 td=4.0n
.meas tran f_low_ghz param='8/(tb1-ta1)/1e9'
.meas tran freq_ghz param='8/(tb2-ta2)/1e9'
.meas tran f_high_ghz param='8/(tb3-ta3)/1e9'
.meas tran kvco_ghz_per_v param='(f_high_ghz-f_low_ghz)/0.1'

* ring power at vt = 0.35 V
.meas tran i_ring avg i(Vdd) from=2.4n to=3.4n
.meas tran power_mw param='-i_ring*vdd*1e3'
.end
