Divider chain from an 8 GHz ring clock at N = 32
.include header.spice
.include cells.spice

* ratio and ring frequency
* Set ratio to 24, 28 or 32. The ring clock runs at ratio times 250 MHz.
.param ratio=32
.param fring={ratio*250e6}
.param tring={1/fring}
.param tout={ratio*tring}
.param sel0={ratio==28 ? vdd : 0}
.param sel1={ratio==32 ? vdd : 0}
.param tstart={1.5*tout}
.option method=trap

* tighter charge tolerance
* With the default, the clock buffer input can stop with a too-small time step, as seen at ff_cold with a sine source.
.option chgtol=1e-16

* supplies, the chain on its own rail for power
Vdd vdd 0 {vdd}
Vchain vddc 0 {vdd}
Ven en 0 {vdd}
Vsel0 nsel0 0 {sel0}
Vsel1 nsel1 0 {sel1}

* ring clock, a trapezoid through 100 ohm and two inverters
Vring src 0 pulse(0 {vdd} 0 {0.15*tring} {0.15*tring} {0.35*tring} {tring})
Rring src g0 100
Ncb1n g1 g0 0 0 nmos_lvt l=20n nfin=4
Ncb1p g1 g0 vdd vdd pmos_lvt l=20n nfin=4
Ncb2n ck g1 0 0 nmos_lvt l=20n nfin=8
Ncb2p ck g1 vdd vdd pmos_lvt l=20n nfin=8

* divider chain
Xtspc ck en ck2 vddc 0 div_tspc2
X678 ck2 nsel0 nsel1 ck8 vddc 0 div_678
Xms2 ck8 di dq vddc 0 div_ms2
Xret ck ck2 di dq divi divib divq divqb vddc 0 retimer

* detector, FD and logic gate loads
Cdivi divi 0 4f
Cdivib divib 0 2f
Cdivq divq 0 3f
Cdivqb divqb 0 2f

* start without an operating point
* The latches leave it undefined, and the counter corrects any start state within five ck2 cycles.
.tran {tring/50} {tstart+2*tout} uic

* output frequency and I/Q spacing
.meas tran ti1 when v(divi)=0.35 rise=1 from=tstart
.meas tran ti2 when v(divi)=0.35 rise=2 from=tstart
.meas tran tq1 when v(divq)=0.35 rise=1 from=tstart
.meas tran fout_mhz param='1e-6/(ti2-ti1)'
.meas tran iq_deg param='360*((tq1-ti1)/tout-floor((tq1-ti1)/tout))'

* ck8 duty
.meas tran t8r1 when v(ck8)=0.35 rise=1 from=tstart
.meas tran t8f1 when v(ck8)=0.35 fall=1 from=tstart
.meas tran t8r2 when v(ck8)=0.35 rise=2 from=tstart
.meas tran duty8_pct param='100*((t8f1-t8r1)/(t8r2-t8r1)-floor((t8f1-t8r1)/(t8r2-t8r1)))'

* ring-clocked pair, data changes against the ring edges
* Each change at the pair's input is folded into the ring period that follows a reference edge of ck.
.meas tran tck0 when v(ck)=0.35 rise=1 from=tstart
.meas tran tsir when v(xret.sid)=0.35 rise=1 from=tstart
.meas tran tsif when v(xret.sid)=0.35 fall=1 from=tstart
.meas tran tsqr when v(xret.sqd)=0.35 rise=1 from=tstart
.meas tran tsqf when v(xret.sqd)=0.35 fall=1 from=tstart
.meas tran phir param='(tsir-tck0)*fring-floor((tsir-tck0)*fring)'
.meas tran phif param='(tsif-tck0)*fring-floor((tsif-tck0)*fring)'
.meas tran phqr param='(tsqr-tck0)*fring-floor((tsqr-tck0)*fring)'
.meas tran phqf param='(tsqf-tck0)*fring-floor((tsqf-tck0)*fring)'
.meas tran hold_ps param='1e12*tring*min(min(phir,phif),min(phqr,phqf))'
.meas tran setup_ps param='1e12*tring*(1-max(max(phir,phif),max(phqr,phqf)))'

* ck2 pair, data changes against the ck2 edges
* Both ck2 edges sample, so the fold uses the ring period. The figures are referred to the rising edge of ck2.
.meas tran tc20 when v(ck2)=0.35 rise=1 from=tstart
.meas tran tdir when v(di)=0.35 rise=1 from=tstart
.meas tran tdif when v(di)=0.35 fall=1 from=tstart
.meas tran tdqr when v(dq)=0.35 rise=1 from=tstart
.meas tran tdqf when v(dq)=0.35 fall=1 from=tstart
.meas tran p2ir param='(tdir-tc20)*fring-floor((tdir-tc20)*fring)'
.meas tran p2if param='(tdif-tc20)*fring-floor((tdif-tc20)*fring)'
.meas tran p2qr param='(tdqr-tc20)*fring-floor((tdqr-tc20)*fring)'
.meas tran p2qf param='(tdqf-tc20)*fring-floor((tdqf-tc20)*fring)'
.meas tran hold2_ps param='1e12*tring*min(min(p2ir,p2if),min(p2qr,p2qf))'
.meas tran setup2_ps param='1e12*tring*(1-max(max(p2ir,p2if),max(p2qr,p2qf)))'

* output phase against the ring edge
.meas tran tdel_ps param='1e12*tring*((ti1-tck0)*fring-floor((ti1-tck0)*fring))'

* chain power
.meas tran ichain avg i(Vchain) from=tstart to={tstart+2*tout}
.meas tran power_uw param='-ichain*vdd*1e6'
.end
