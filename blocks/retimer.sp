* Divider retimer
.subckt retimer ck ck2 di dq divi divib divq divqb vdd vss

* ck2 inverter
* 2 fins: ck2b drives eight pass-gate and clocked devices
Nn_ckb ck2b ck2 vss vss nmos_lvt l=20n nfin=2
Np_ckb ck2b ck2 vdd vdd pmos_lvt l=20n nfin=2

* first pair, both edges of ck2
* Both ck2 edges follow ring edges, so sampling on both keeps the seven-cycle I/Q spacing of N = 28, where dq moves on the falling edge of ck2.
Xsi di ck2 ck2b si vdd vss retimer_det
Xsq dq ck2 ck2b sq vdd vss retimer_det

* hold delay
* The ck2 pair switches only 25 ps after the ring edge, which leaves little hold margin at ff.
* Two 40 nm inverters move the data change at the ring-clocked pair to about 40 ps after the edge.
Nn_di1 sib si vss vss nmos_lvt l=40n nfin=1
Np_di1 sib si vdd vdd pmos_lvt l=40n nfin=1
Nn_di2 sid sib vss vss nmos_lvt l=40n nfin=1
Np_di2 sid sib vdd vdd pmos_lvt l=40n nfin=1
Nn_dq1 sqb sq vss vss nmos_lvt l=40n nfin=1
Np_dq1 sqb sq vdd vdd pmos_lvt l=40n nfin=1
Nn_dq2 sqd sqb vss vss nmos_lvt l=40n nfin=1
Np_dq2 sqd sqb vdd vdd pmos_lvt l=40n nfin=1

* second pair, ring clock
Xri sid ck ri vdd vss retimer_tspc
Xrq sqd ck rq vdd vss retimer_tspc

* complementary outputs
* 4 fins: divi carries 4 fF (detector switches, FD and logic clock)
Nn_oi divi ri vss vss nmos_lvt l=20n nfin=4
Np_oi divi ri vdd vdd pmos_lvt l=20n nfin=4
* 2 fins: divib and divqb carry only the detector switches (2 fF)
Nn_oib divib divi vss vss nmos_lvt l=20n nfin=2
Np_oib divib divi vdd vdd pmos_lvt l=20n nfin=2
* 3 fins: divq carries 3 fF (detector switches and FD)
Nn_oq divq rq vss vss nmos_lvt l=20n nfin=3
Np_oq divq rq vdd vdd pmos_lvt l=20n nfin=3
Nn_oqb divqb divq vss vss nmos_lvt l=20n nfin=2
Np_oqb divqb divq vdd vdd pmos_lvt l=20n nfin=2

Cw_ck2b ck2b vss {cw}
Cw_si si vss {cw}
Cw_sq sq vss {cw}
Cw_sib sib vss {cw}
Cw_sid sid vss {cw}
Cw_sqb sqb vss {cw}
Cw_sqd sqd vss {cw}
Cw_ri ri vss {cw}
Cw_rq rq vss {cw}
.ends retimer

* double-edge flop, dynamic
* 1 fin throughout: data at 250 MHz, and ck2 refreshes every held node each ring period
* Each half is a clocked inverter and a static inverter, so the output mux never shares charge with a floating node.
.subckt retimer_det d ck ckb q vdd vss

* half open while ck is high
Np_h1 h1 d vdd vdd pmos_lvt l=20n nfin=1
Np_h2 h ckb h1 vdd pmos_lvt l=20n nfin=1
Nn_h2 h ck h2 vss nmos_lvt l=20n nfin=1
Nn_h1 h2 d vss vss nmos_lvt l=20n nfin=1
Nn_hi hb h vss vss nmos_lvt l=20n nfin=1
Np_hi hb h vdd vdd pmos_lvt l=20n nfin=1

* half open while ck is low
Np_l1 l1 d vdd vdd pmos_lvt l=20n nfin=1
Np_l2 l ck l1 vdd pmos_lvt l=20n nfin=1
Nn_l2 l ckb l2 vss nmos_lvt l=20n nfin=1
Nn_l1 l2 d vss vss nmos_lvt l=20n nfin=1
Nn_li lb l vss vss nmos_lvt l=20n nfin=1
Np_li lb l vdd vdd pmos_lvt l=20n nfin=1

* output mux passes the closed half
Nn_mh q ckb hb vss nmos_lvt l=20n nfin=1
Np_mh q ck hb vdd pmos_lvt l=20n nfin=1
Nn_ml q ck lb vss nmos_lvt l=20n nfin=1
Np_ml q ckb lb vdd pmos_lvt l=20n nfin=1

Cw_h1 h1 vss {cw}
Cw_h2 h2 vss {cw}
Cw_h h vss {cw}
Cw_hb hb vss {cw}
Cw_l1 l1 vss {cw}
Cw_l2 l2 vss {cw}
Cw_l l vss {cw}
Cw_lb lb vss {cw}
.ends retimer_det

* TSPC flop, rising edge, inverting
.subckt retimer_tspc d ck qn vdd vss

* 1 and 2 fins: the ring already drives the TSPC divider and the output buffer, so the pair adds under 1 fF
Np_1 n1 d vdd vdd pmos_lvt l=20n nfin=2
Np_2 a ck n1 vdd pmos_lvt l=20n nfin=2
Nn_1 a d vss vss nmos_lvt l=20n nfin=1
Np_3 b ck vdd vdd pmos_lvt l=20n nfin=1
Nn_2 b a n2 vss nmos_lvt l=20n nfin=2
Nn_3 n2 ck vss vss nmos_lvt l=20n nfin=2
Np_4 qn b vdd vdd pmos_lvt l=20n nfin=2
Nn_4 qn ck n4 vss nmos_lvt l=20n nfin=2
Nn_5 n4 b vss vss nmos_lvt l=20n nfin=2

Cw_n1 n1 vss {cw}
Cw_a a vss {cw}
Cw_b b vss {cw}
Cw_n2 n2 vss {cw}
Cw_n4 n4 vss {cw}
.ends retimer_tspc
