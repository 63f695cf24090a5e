* Ripple envelope detector

.subckt envdet vc en ib ved vdd vss

* bias input
* The series switch opens the bias leg when en is low, so nb falls and every
* tail and the detector sink turn off with it.
Nsw ib en nb vss nmos_lvt l=20n nfin=2
* 4 fins at 40 nm: mirror reference for the tails and the sink
Nd nb nb vss vss nmos_lvt l=40n nfin=4
Cw_nb nb vss {cw}

* first gain stage
* 40 fF keeps the load on the filter node small and passes 95 % of the ripple
Cc1 vc a1 {40f*cfac}
Rf1 a1 o1 {1meg*rfac}
* 8 fins: the PMOS carries the full tail current with the tail saturated
Np1 o1 a1 vdd vdd pmos_lvt l=40n nfin=8
Nn1 o1 a1 t1 vss nmos_lvt l=40n nfin=4
* 4 fins: 10 uA, a 1:1 copy of the reference
Nt1 t1 nb vss vss nmos_lvt l=40n nfin=4
Cw_a1 a1 vss {cw}
Cw_o1 o1 vss {cw}
Cw_t1 t1 vss {cw}

* second gain stage
* Keep the coupling capacitor near 10 fF. At 40 fF it loaded the first stage and
* cost a factor of three in gain at 500 MHz.
Cc2 o1 a2 {10f*cfac}
Rf2 a2 o2 {2meg*rfac}
Np2 o2 a2 vdd vdd pmos_lvt l=40n nfin=8
Nn2 o2 a2 t2 vss nmos_lvt l=40n nfin=4
Nt2 t2 nb vss vss nmos_lvt l=40n nfin=4
Cw_a2 a2 vss {cw}
Cw_o2 o2 vss {cw}
Cw_t2 t2 vss {cw}

* peak detector and smoothing
* 1-fin follower into a 2-fin sink (about 2 uA). The hold node droops about
* 30 mV per 250 MHz cycle, which the 30 ns smoothing filter removes.
Nf vdd o2 vp vss nmos_lvt l=20n nfin=1
Ns vp nb vss vss nmos_lvt l=40n nfin=2
Ch vp vss {300f*cfac}
Cw_vp vp vss {cw}
Rl vp ved {100k*rfac}
Cl ved vss {300f*cfac}

.ends envdet
