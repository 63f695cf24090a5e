* Divide by six, seven or eight
.subckt div_678 ck2 nsel0 nsel1 ck8 vdd vss

* clock and select inverters
* 3 fins: ck2b drives eight pass-gate devices
Nn_ckb ck2b ck2 vss vss nmos_lvt l=20n nfin=3
Np_ckb ck2b ck2 vdd vdd pmos_lvt l=20n nfin=3
* 1 fin: static selects
Nn_a sela nsel1 vss vss nmos_lvt l=20n nfin=1
Np_a sela nsel1 vdd vdd pmos_lvt l=20n nfin=1
Nn_s7 sel7b nsel0 vss vss nmos_lvt l=20n nfin=1
Np_s7 sel7b nsel0 vdd vdd pmos_lvt l=20n nfin=1

* Johnson counter, four stages
Xf1 d1 ck2 ck2b q1 qb1 mb1 vdd vss div_678_flop
Xf2 q1 ck2 ck2b q2 qb2 mb2 vdd vss div_678_flop
Xf3 d3 ck2 ck2b q3 qb3 mb3 vdd vss div_678_flop
Xf4 q3 ck2 ck2b q4 qb4 mb4 vdd vss div_678_flop

* feedback, d1 = not(q3 and sela or q4 and (nsel0 or nsel1))
* With sela = not nsel1, divide by 6 feeds back q3, 8 feeds back q4 and 7 both. nsel = 3 divides by 8.
* 2 fins: the two-high stacks must overdrive the master keeper through the pass gate at ss
Nn_d1a d1 q3 m1 vss nmos_lvt l=20n nfin=2
Nn_d1b m1 sela vss vss nmos_lvt l=20n nfin=2
Nn_d1c d1 q4 m2 vss nmos_lvt l=20n nfin=2
Nn_d1d m2 nsel0 vss vss nmos_lvt l=20n nfin=2
Nn_d1e m2 nsel1 vss vss nmos_lvt l=20n nfin=2
Np_d1a p1 q3 vdd vdd pmos_lvt l=20n nfin=2
Np_d1b p1 sela vdd vdd pmos_lvt l=20n nfin=2
Np_d1c d1 q4 p1 vdd pmos_lvt l=20n nfin=2
Np_d1d p2 nsel0 p1 vdd pmos_lvt l=20n nfin=2
Np_d1e d1 nsel1 p2 vdd pmos_lvt l=20n nfin=2

* self-correction, d3 = q2 or (q1 and q3)
* The extra term never fires in a valid state and pulls every illegal state into the count within five cycles.
* 2 fins: same keeper margin as d1
Nn_d3a d3 qb2 m3 vss nmos_lvt l=20n nfin=2
Nn_d3b m3 qb1 vss vss nmos_lvt l=20n nfin=2
Nn_d3c m3 qb3 vss vss nmos_lvt l=20n nfin=2
Np_d3a d3 qb2 vdd vdd pmos_lvt l=20n nfin=2
Np_d3b p3 qb1 vdd vdd pmos_lvt l=20n nfin=2
Np_d3c d3 qb3 p3 vdd pmos_lvt l=20n nfin=2

* output, ck8 = q1 or (m2 and nsel0)
* For 7 the master of stage 2 holds q1 half a cycle later, which stretches the high time to 3.5 cycles.
* 2 fins: ck8 drives the pass gates and clock inverter of div_ms2
Nn_o1 ck8 qb1 m4 vss nmos_lvt l=20n nfin=2
Nn_o2 m4 mb2 vss vss nmos_lvt l=20n nfin=2
Nn_o3 m4 sel7b vss vss nmos_lvt l=20n nfin=2
Np_o1 ck8 qb1 vdd vdd pmos_lvt l=20n nfin=2
Np_o2 p4 mb2 vdd vdd pmos_lvt l=20n nfin=2
Np_o3 ck8 sel7b p4 vdd pmos_lvt l=20n nfin=2

Cw_ck2b ck2b vss {cw}
Cw_sela sela vss {cw}
Cw_sel7b sel7b vss {cw}
Cw_d1 d1 vss {cw}
Cw_d3 d3 vss {cw}
Cw_q1 q1 vss {cw}
Cw_qb1 qb1 vss {cw}
Cw_mb1 mb1 vss {cw}
Cw_q2 q2 vss {cw}
Cw_qb2 qb2 vss {cw}
Cw_mb2 mb2 vss {cw}
Cw_q3 q3 vss {cw}
Cw_qb3 qb3 vss {cw}
Cw_mb3 mb3 vss {cw}
Cw_q4 q4 vss {cw}
Cw_qb4 qb4 vss {cw}
Cw_mb4 mb4 vss {cw}
Cw_m1 m1 vss {cw}
Cw_m2 m2 vss {cw}
Cw_m3 m3 vss {cw}
Cw_m4 m4 vss {cw}
Cw_p1 p1 vss {cw}
Cw_p2 p2 vss {cw}
Cw_p3 p3 vss {cw}
Cw_p4 p4 vss {cw}
.ends div_678

* static master-slave flop, rising edge
* mb is the inverted master, which holds d from the falling edge on
.subckt div_678_flop d ck ckb q qb mb vdd vss

* master latch, open while ck is low
* 1 fin: 500 MHz data at most
Nn_tm d ckb m vss nmos_lvt l=20n nfin=1
Np_tm d ck m vdd pmos_lvt l=20n nfin=1
Nn_im mb m vss vss nmos_lvt l=20n nfin=1
Np_im mb m vdd vdd pmos_lvt l=20n nfin=1
* rvt, 100 nm keeper: about a third of a 1-fin lvt device, so a 1-fin pass gate overwrites it
Nn_km m mb vss vss nmos_rvt l=100n nfin=1
Np_km m mb vdd vdd pmos_rvt l=100n nfin=1

* slave latch, open while ck is high
Nn_ts mb ck qb vss nmos_lvt l=20n nfin=1
Np_ts mb ckb qb vdd pmos_lvt l=20n nfin=1
Nn_is q qb vss vss nmos_lvt l=20n nfin=1
Np_is q qb vdd vdd pmos_lvt l=20n nfin=1
Nn_ks qb q vss vss nmos_rvt l=100n nfin=1
Np_ks qb q vdd vdd pmos_rvt l=100n nfin=1

Cw_m m vss {cw}
.ends div_678_flop
