* Reference quadrature splitter
.subckt refiq ref en refi refib refq refqb clk vdd vss

* Split the sine into I and Q
* 3.18k with 200f puts the equal-amplitude point at 250 MHz and keeps the squarer loads small
* I takes the high-pass output and Q the low-pass one, so Q lags I by 90 degrees as divq lags divi
Csi ref ni {200f*cfac}
Rsi ni vss {3.18k*rfac}
Rsq ref nq {3.18k*rfac}
Csq nq vss {200f*cfac}

* Couple each input onto its bias
* 40k with 200f settles in 8 ns, and the 20 MHz corner is common to I and Q
* I and Q take their bias from their duty integrators, the clock from the replica
Cci ni gi {200f*cfac}
Rbi gi bi {40k*rfac}
Ccq nq gq {200f*cfac}
Rbq gq bq {40k*rfac}
Ccc ref gc {200f*cfac}
Rbc gc vb {40k*rfac}

* Replica of the clock's input inverter
* The stacked device (gate at vdd) copies the enable switch, so the clock inverter's trip point equals vb.
* vb also parks the I and Q biases while en is low.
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
* 8 fins: 2 fins lagged the sine by a time whose mismatch gave 1.5 degrees of I/Q error (3 sigma)
Nip si gi vdd vdd pmos_lvt l=20n nfin=8
Nin si gi is vss nmos_lvt l=20n nfin=8
Nis is en vss vss nmos_lvt l=20n nfin=8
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
Nqp sq gq vdd vdd pmos_lvt l=20n nfin=8
Nqn sq gq qs vss nmos_lvt l=20n nfin=8
Nqs qs en vss vss nmos_lvt l=20n nfin=8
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

* Average refi, and refib for its vdd/2 reference
* Two 3 ns poles leave about 20 mV of ripple. A single pole left 80 mV, which the pair's tail
* rectified into a duty error of 1.7 %.
* refib's average sits at vdd less refi's and carries the same edge shapes. Against a divider the
* edges' shapes alone put refi's duty 0.6 % high at ss_hot.
Rfi refi fi {30k*rfac}
Cfi fi vss {100f*cfac}
Rai fi ai {30k*rfac}
Cai ai vss {100f*cfac}
Rfj refib fj {30k*rfac}
Cfj fj vss {100f*cfac}
Raj fj aj {30k*rfac}
Caj aj vss {100f*cfac}

* Integrate refi's duty error onto bi
* en is the tail's gate, so the integrator stops while en is low
Nti ti en vss vss nmos_lvt l=200n nfin=1
* 64 fins a side: 2.7 mV of offset sigma for the pair
Nri ri aj ti vss nmos_lvt l=100n nfin=64
Noi bi ai ti vss nmos_lvt l=100n nfin=64
* 32 fins and 30k degeneration: the load adds about a third of the pair's offset
Nli ri ri li vdd pmos_lvt l=100n nfin=32
Nmi bi ri mi vdd pmos_lvt l=100n nfin=32
Rli vdd li {30k*rfac}
Rmi vdd mi {30k*rfac}
* 4p sets the crossover, and 2.5k puts a zero near the 8 ns bias pole for damping at 0.2 V
Rzi bi zi {2.5k*rfac}
Cii zi vss {4p*cfac}
* Park bi on the replica while en is low, so the loop starts near its settled point
Npi bi en vb vdd pmos_lvt l=20n nfin=2

* Average refq and refqb
Rfq refq fq {30k*rfac}
Cfq fq vss {100f*cfac}
Raq fq aq {30k*rfac}
Caq aq vss {100f*cfac}
Rfr refqb fr {30k*rfac}
Cfr fr vss {100f*cfac}
Rar fr ar {30k*rfac}
Car ar vss {100f*cfac}

* Integrate refq's duty error onto bq
Ntq tq en vss vss nmos_lvt l=200n nfin=1
Nrq rq ar tq vss nmos_lvt l=100n nfin=64
Noq bq aq tq vss nmos_lvt l=100n nfin=64
Nlq rq rq lq vdd pmos_lvt l=100n nfin=32
Nmq bq rq mq vdd pmos_lvt l=100n nfin=32
Rlq vdd lq {30k*rfac}
Rmq vdd mq {30k*rfac}
Rzq bq zq {2.5k*rfac}
Ciq zq vss {4p*cfac}
Npq bq en vb vdd pmos_lvt l=20n nfin=2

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
Cw_bi bi vss {cw}
Cw_bq bq vss {cw}
Cw_ai ai vss {cw}
Cw_fi fi vss {cw}
Cw_fq fq vss {cw}
Cw_fj fj vss {cw}
Cw_fr fr vss {cw}
Cw_aj aj vss {cw}
Cw_ar ar vss {cw}
Cw_zi zi vss {cw}
Cw_zq zq vss {cw}
Cw_aq aq vss {cw}
Cw_ti ti vss {cw}
Cw_tq tq vss {cw}
Cw_ri ri vss {cw}
Cw_rq rq vss {cw}
Cw_li li vss {cw}
Cw_lq lq vss {cw}
Cw_mi mi vss {cw}
Cw_mq mq vss {cw}
.ends refiq
