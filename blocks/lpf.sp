* Loop filter
.subckt lpf vc vt vss

* zero at an eighth of the 8.5 MHz crossover
R1 vc vc1 {7.56k*rfac}
C1 vc1 vss {19.8p*cfac}

* ripple pole at sixteen times the crossover
C2 vc vss {155f*cfac}

* third pole at eight times the crossover
R3 vc vt {10k*rfac}
C3 vt vss {234f*cfac}

Cw_vc1 vc1 vss {cw}
.ends
