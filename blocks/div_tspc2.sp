* TSPC divide by two
.subckt div_tspc2 ck en ck2 vdd vss

* input stage, precharged p-latch
* 6 fins: node a follows q within half a cycle at 12 GHz
Np1 n1 q vdd vdd pmos_lvt l=20n nfin=6
Np2 a ck n1 vdd pmos_lvt l=20n nfin=6
Nn1 a q vss vss nmos_lvt l=20n nfin=3

* evaluation stage with enable foot
* 6 fins: the three-high stack still discharges b within half a cycle at 12 GHz
* en sits at the foot of the stack. With en low, b stays precharged and q low, so no node toggles.
Np3 b ck vdd vdd pmos_lvt l=20n nfin=5
Nn2 b a n2 vss nmos_lvt l=20n nfin=6
Nn3 n2 ck n3 vss nmos_lvt l=20n nfin=6
Nn4 n3 en vss vss nmos_lvt l=20n nfin=8

* output n-latch
* 6 fins: the clock devices of all three stages load ck with about 1 fF
Np4 q b vdd vdd pmos_lvt l=20n nfin=6
Nn5 q ck n4 vss nmos_lvt l=20n nfin=6
Nn6 n4 b vss vss nmos_lvt l=20n nfin=6

* output inverter
* 4 fins: drives the clock of div_678 and the retimer (about 2 fF)
Nn7 ck2 q vss vss nmos_lvt l=20n nfin=4
Np7 ck2 q vdd vdd pmos_lvt l=20n nfin=4

Cw_n1 n1 vss {cw}
Cw_a a vss {cw}
Cw_b b vss {cw}
Cw_n2 n2 vss {cw}
Cw_n3 n3 vss {cw}
Cw_q q vss {cw}
Cw_n4 n4 vss {cw}
.ends div_tspc2
