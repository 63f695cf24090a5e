* Loop filter
.subckt lpf vc vt vss

* R1 sets the 8.5 MHz crossover from Kpd 0.168 V/rad, gm 189 uS and Kvco 2.20 GHz/V at tt
* C1 puts the zero at an eighth of the crossover
R1 vc vc1 {3.90k*rfac}
C1 vc1 vss {38.4p*cfac}

* C2 adds a ripple pole at sixteen times the crossover
C2 vc vss {300f*cfac}

* R3 and C3 give the third pole at eight times the crossover
R3 vc vt {10k*rfac}
C3 vt vss {234f*cfac}

Cw_vc1 vc1 vss {cw}
.ends
