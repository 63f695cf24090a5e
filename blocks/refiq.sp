* Reference quadrature splitter
.subckt refiq ref en refi refib refq refqb clk vdd vss

* Split the sine into I and Q
* 3.18k with 200f puts the equal-amplitude point at 250 MHz and keeps the squarer loads small
* I takes the high-pass output and Q the low-pass one, so Q lags I by 90 degrees as divq lags divi
Csi ref ni {200f*cfac}
Rsi ni vss {3.18k*rfac}
Rsq ref nq {3.18k*rfac}
Csq nq vss {200f*cfac}

* Couple each input onto the replica bias
* 40k with 200f settles in 8 ns, and the 20 MHz corner is common to I and Q
Cci ni gi {200f*cfac}
Rbi gi vb {40k*rfac}
Ccq nq gq {200f*cfac}
Rbq gq vb {40k*rfac}
Ccc ref gc {200f*cfac}
Rbc gc vb {40k*rfac}

* Replica of the input inverters
* The stacked device (gate at vdd) copies the enable switch of the I and Q inverters, so all three trip points equal vb.
Nrp vb vb vdd vdd pmos_lvt l=20n nfin=2
Nrn vb vb rs vss nmos_lvt l=20n nfin=2
Nrs rs vdd vss vss nmos_lvt l=20n nfin=2
* 2p: with 500f the 11 mV ripple here cost 0.4 degrees of I/Q spacing
Cbd vb vss {2p*cfac}

* Square the clock, always on
* 2 fins as in the replica
Ncp c1 gc vdd vdd pmos_lvt l=20n nfin=2
Ncn c1 gc cs vss nmos_lvt l=20n nfin=2
Ncs cs vdd vss vss nmos_lvt l=20n nfin=2
* 2 fins: 3 fF logic clock load
Nkp clk c1 vdd vdd pmos_lvt l=20n nfin=2
Nkn clk c1 vss vss nmos_lvt l=20n nfin=2

* Square I
* 2 fins: about 9 uA at the trip point, gain near 27
Nip si gi vdd vdd pmos_lvt l=20n nfin=2
Nin si gi is vss nmos_lvt l=20n nfin=2
Nis is en vss vss nmos_lvt l=20n nfin=2
* 4 fins: about 3.5 ps per fF of load on the outputs
Nap refi si vdd vdd pmos_lvt l=20n nfin=4
Nan refi si vss vss nmos_lvt l=20n nfin=4
* 1 fin: slows the complement path toward the true path
Nup ui si vdd vdd pmos_lvt l=20n nfin=1
Nun ui si vss vss nmos_lvt l=20n nfin=1
Ndp refib ui vdd vdd pmos_lvt l=20n nfin=4
Ndn refib ui vss vss nmos_lvt l=20n nfin=4
* 1 fin: aligns the pair without holding it
Nxip refib refi vdd vdd pmos_lvt l=20n nfin=1
Nxin refib refi vss vss nmos_lvt l=20n nfin=1
Nyip refi refib vdd vdd pmos_lvt l=20n nfin=1
Nyin refi refib vss vss nmos_lvt l=20n nfin=1

* Square Q, a copy of the I path
Nqp sq gq vdd vdd pmos_lvt l=20n nfin=2
Nqn sq gq qs vss nmos_lvt l=20n nfin=2
Nqs qs en vss vss nmos_lvt l=20n nfin=2
Nbp refq sq vdd vdd pmos_lvt l=20n nfin=4
Nbn refq sq vss vss nmos_lvt l=20n nfin=4
Nvp uq sq vdd vdd pmos_lvt l=20n nfin=1
Nvn uq sq vss vss nmos_lvt l=20n nfin=1
Nep refqb uq vdd vdd pmos_lvt l=20n nfin=4
Nen refqb uq vss vss nmos_lvt l=20n nfin=4
Nxqp refqb refq vdd vdd pmos_lvt l=20n nfin=1
Nxqn refqb refq vss vss nmos_lvt l=20n nfin=1
Nyqp refq refqb vdd vdd pmos_lvt l=20n nfin=1
Nyqn refq refqb vss vss nmos_lvt l=20n nfin=1

* Wire loads
Cw_ni ni vss {cw}
Cw_nq nq vss {cw}
Cw_gi gi vss {cw}
Cw_gq gq vss {cw}
Cw_gc gc vss {cw}
Cw_vb vb vss {cw}
Cw_rs rs vss {cw}
Cw_cs cs vss {cw}
Cw_c1 c1 vss {cw}
Cw_is is vss {cw}
Cw_si si vss {cw}
Cw_ui ui vss {cw}
Cw_qs qs vss {cw}
Cw_sq sq vss {cw}
Cw_uq uq vss {cw}
.ends refiq
