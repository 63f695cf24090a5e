* Ripple envelope detector

.subckt envdet vc divi divq en ib ved vdd vss

* bias input
* The series switch opens the bias leg when en is low, so nb falls and every
* tail and the output sink turn off with it.
* SLVT with 4 fins: a small drop at -40 C, where an LVT switch took 0.29 V
* and starved the reference
Nsw ib en nb vss nmos_slvt l=20n nfin=4
* 4 fins at 40 nm: mirror reference for the tails and the sink
Nd nb nb vss vss nmos_lvt l=40n nfin=4
Cw_nb nb vss {cw}

* bleed bias
* A 1:1 NMOS leg into a 6-fin PMOS diode sets pb for the 2-fin bleeds.
Nbl pb nb vss vss nmos_lvt l=40n nfin=4
Nbd pb pb vdd vdd pmos_lvt l=40n nfin=6
Cw_pb pb vss {cw}

* gate bias
* Every AC-coupled gate and chopper node returns to vg through 1 Mohm, so the
* choppers see no DC difference from their inputs. vg is a replica of a pair
* device's gate over 36 kohm, so the tails keep about 0.1 V at every corner.
* With en low pb rises, the leg stops and vg falls to vss, where nothing leaks.
Nvp vg pb vdd vdd pmos_lvt l=40n nfin=2
Nvd vg vg vs vss nmos_lvt l=20n nfin=8
Rvs vs vss {36k*rfac}
* 300 fF holds vg against the signal that the bias resistors return
Cg vg vss {300f*cfac}
Cw_vs vs vss {cw}

* phase gates
* di passes a NAND and an inverter, dib a NOR and a pass gate that stands in
* for the second delay, so the two rising edges that start the halves of the
* reference period arrive together. With en low, di, dib, dq and dqb all rest
* low and nothing toggles. The en devices sit at the rails, so each inner stack
* node is held by an on device while en is high. With the en devices at the
* outputs, the node under divq floated between edges on its wire load alone,
* and the solver gave up at its first divq edge at ff_cold.
Npe enb en vdd vdd pmos_lvt l=20n nfin=1
Nne enb en vss vss nmos_lvt l=20n nfin=1
Npi1 ai divi vdd vdd pmos_lvt l=20n nfin=1
Npi2 ai en vdd vdd pmos_lvt l=20n nfin=1
Nni1 ai divi ni vss nmos_lvt l=20n nfin=2
Nni2 ni en vss vss nmos_lvt l=20n nfin=2
Npo1 bi divi pi vdd pmos_lvt l=20n nfin=2
Npo2 pi enb vdd vdd pmos_lvt l=20n nfin=2
Nno1 bi divi vss vss nmos_lvt l=20n nfin=1
Nno2 bi enb vss vss nmos_lvt l=20n nfin=1
Npq1 aq divq vdd vdd pmos_lvt l=20n nfin=1
Npq2 aq en vdd vdd pmos_lvt l=20n nfin=1
Nnq1 aq divq nq vss nmos_lvt l=20n nfin=2
Nnq2 nq en vss vss nmos_lvt l=20n nfin=2
Npr1 bq divq pq vdd pmos_lvt l=20n nfin=2
Npr2 pq enb vdd vdd pmos_lvt l=20n nfin=2
Nnr1 bq divq vss vss nmos_lvt l=20n nfin=1
Nnr2 bq enb vss vss nmos_lvt l=20n nfin=1
* 2 fins on di and dib: each drives the AOI and eight chopper gates
Npdi di ai vdd vdd pmos_lvt l=20n nfin=2
Nndi di ai vss vss nmos_lvt l=20n nfin=2
Ntdn bi vdd dib vss nmos_lvt l=20n nfin=2
Ntdp bi vss dib vdd pmos_lvt l=20n nfin=2
Npdq dq aq vdd vdd pmos_lvt l=20n nfin=1
Nndq dq aq vss vss nmos_lvt l=20n nfin=1
Ntqn bq vdd dqb vss nmos_lvt l=20n nfin=1
Ntqp bq vss dqb vdd pmos_lvt l=20n nfin=1
Cw_enb enb vss {cw}
Cw_ai ai vss {cw}
Cw_bi bi vss {cw}
Cw_aq aq vss {cw}
Cw_bq bq vss {cw}
Cw_ni ni vss {cw}
Cw_pi pi vss {cw}
Cw_nq nq vss {cw}
Cw_pq pq vss {cw}
Cw_di di vss {cw}
Cw_dib dib vss {cw}
Cw_dq dq vss {cw}
Cw_dqb dqb vss {cw}

* twice the reference
* AOI22 of di.dqb and dib.dq gives di XNOR dq, the same gate path for both
* halves of the reference period.
Nxp1 xp1 di vdd vdd pmos_lvt l=20n nfin=2
Nxp2 xp1 dqb vdd vdd pmos_lvt l=20n nfin=2
Nxp3 xn dib xp1 vdd pmos_lvt l=20n nfin=2
Nxp4 xn dq xp1 vdd pmos_lvt l=20n nfin=2
Nxn1 xn di xm1 vss nmos_lvt l=20n nfin=1
Nxn2 xm1 dqb vss vss nmos_lvt l=20n nfin=1
Nxn3 xn dib xm2 vss nmos_lvt l=20n nfin=1
Nxn4 xm2 dq vss vss nmos_lvt l=20n nfin=1
Cw_xp1 xp1 vss {cw}
Cw_xm1 xm1 vss {cw}
Cw_xm2 xm2 vss {cw}
Cw_xn xn vss {cw}

* chopper drive at twice the reference
Nps1 s xn vdd vdd pmos_lvt l=20n nfin=2
Nns1 s xn vss vss nmos_lvt l=20n nfin=2
Nps2 sb s vdd vdd pmos_lvt l=20n nfin=2
Nns2 sb s vss vss nmos_lvt l=20n nfin=2
Cw_s s vss {cw}
Cw_sb sb vss {cw}

* input stage
* 40 fF and 1 Mohm pass 500 MHz and block the 0.2 to 0.5 V level of vc.
Cin vc a {40f*cfac}
Rba a vg {1meg*rfac}
Cref b vss {40f*cfac}
Rbb b vg {1meg*rfac}
* 8 fins: gm of about 100 uS at 5 uA a side
N1a o1b a t1 vss nmos_lvt l=20n nfin=8
N1b o1a b t1 vss nmos_lvt l=20n nfin=8
Nt1 t1 nb vss vss nmos_lvt l=40n nfin=4
* The bleeds carry two thirds of each side, so R1 can be 120 kohm at a 0.2 V
* drop.
Nb1a o1a pb vdd vdd pmos_lvt l=40n nfin=2
Nb1b o1b pb vdd vdd pmos_lvt l=40n nfin=2
R1a vdd o1a {120k*rfac}
R1b vdd o1b {120k*rfac}
* 11 fF on the stage's output puts 60 degrees of lag at 500 MHz, which moves
* the chopper's best phase onto the trim's step on vc
Co1a o1a vss {11f*cfac}
Co1b o1b vss {11f*cfac}
Cw_a a vss {cw}
Cw_b b vss {cw}
Cw_t1 t1 vss {cw}
Cw_o1a o1a vss {cw}
Cw_o1b o1b vss {cw}

* demodulator at twice the reference
* The input stage's offset is blocked here, because a chopper drive a little
* off 50 % would turn it into a reading.
Cx1a o1a x1a {50f*cfac}
Cx1b o1b x1b {50f*cfac}
Rx1a x1a vg {1meg*rfac}
Rx1b x1b vg {1meg*rfac}
Nc1n1 x1a s p1 vss nmos_lvt l=20n nfin=1
Nc1p1 x1a sb p1 vdd pmos_lvt l=20n nfin=1
Nc1n2 x1b sb p1 vss nmos_lvt l=20n nfin=1
Nc1p2 x1b s p1 vdd pmos_lvt l=20n nfin=1
Nc1n3 x1b s m1 vss nmos_lvt l=20n nfin=1
Nc1p3 x1b sb m1 vdd pmos_lvt l=20n nfin=1
Nc1n4 x1a sb m1 vss nmos_lvt l=20n nfin=1
Nc1p4 x1a s m1 vdd pmos_lvt l=20n nfin=1
* Two 2.7 ns sections pass a change of the demodulated level in about 20 ns
* and leave about 5 % of the fundamental on p1f and m1f.
Rp1 p1 p1m {100k*rfac}
Rm1 m1 m1m {100k*rfac}
Cp1m p1m vss {27f*cfac}
Cm1m m1m vss {27f*cfac}
Rp1f p1m p1f {100k*rfac}
Rm1f m1m m1f {100k*rfac}
Cp1 p1f vss {27f*cfac}
Cm1 m1f vss {27f*cfac}
Cw_p1m p1m vss {cw}
Cw_m1m m1m vss {cw}
Cw_x1a x1a vss {cw}
Cw_x1b x1b vss {cw}
Cw_p1 p1 vss {cw}
Cw_m1 m1 vss {cw}

* modulator at the reference
* The gain that follows runs on a square wave at the reference, so the
* offsets of its stages never reach the output. The gates of the first stage
* take p1f's level, vg, straight through the switches.
Nc2n1 p1f di g2a vss nmos_lvt l=20n nfin=1
Nc2p1 p1f dib g2a vdd pmos_lvt l=20n nfin=1
Nc2n2 m1f dib g2a vss nmos_lvt l=20n nfin=1
Nc2p2 m1f di g2a vdd pmos_lvt l=20n nfin=1
Nc2n3 m1f di g2b vss nmos_lvt l=20n nfin=1
Nc2p3 m1f dib g2b vdd pmos_lvt l=20n nfin=1
Nc2n4 p1f dib g2b vss nmos_lvt l=20n nfin=1
Nc2p4 p1f di g2b vdd pmos_lvt l=20n nfin=1
Cw_g2a g2a vss {cw}
Cw_g2b g2b vss {cw}

* first chopped gain stage
* 8 fins into 65 kohm: a gain of about 6 a stage, so that a 0.26 mV step of the
* second harmonic moves ved by three ladder steps at ss_hot
N2a o2b g2a t2 vss nmos_lvt l=20n nfin=8
N2b o2a g2b t2 vss nmos_lvt l=20n nfin=8
Nt2 t2 nb vss vss nmos_lvt l=40n nfin=4
R2a vdd o2a {65k*rfac}
R2b vdd o2b {65k*rfac}
Cw_t2 t2 vss {cw}
Cw_o2a o2a vss {cw}
Cw_o2b o2b vss {cw}

* second chopped gain stage
Cc3a o2a g3a {20f*cfac}
Cc3b o2b g3b {20f*cfac}
Rb3a g3a vg {1meg*rfac}
Rb3b g3b vg {1meg*rfac}
N3a o3b g3a t3 vss nmos_lvt l=20n nfin=8
N3b o3a g3b t3 vss nmos_lvt l=20n nfin=8
Nt3 t3 nb vss vss nmos_lvt l=40n nfin=4
R3a vdd o3a {65k*rfac}
R3b vdd o3b {65k*rfac}
Cw_g3a g3a vss {cw}
Cw_g3b g3b vss {cw}
Cw_t3 t3 vss {cw}
Cw_o3a o3a vss {cw}
Cw_o3b o3b vss {cw}

* third chopped gain stage
Cc4a o3a g4a {20f*cfac}
Cc4b o3b g4b {20f*cfac}
Rb4a g4a vg {1meg*rfac}
Rb4b g4b vg {1meg*rfac}
N4a o4b g4a t4 vss nmos_lvt l=20n nfin=8
N4b o4a g4b t4 vss nmos_lvt l=20n nfin=8
Nt4 t4 nb vss vss nmos_lvt l=40n nfin=4
R4a vdd o4a {65k*rfac}
R4b vdd o4b {65k*rfac}
Cw_g4a g4a vss {cw}
Cw_g4b g4b vss {cw}
Cw_t4 t4 vss {cw}
Cw_o4a o4a vss {cw}
Cw_o4b o4b vss {cw}

* fourth chopped gain stage
Cc5a o4a g5a {20f*cfac}
Cc5b o4b g5b {20f*cfac}
Rb5a g5a vg {1meg*rfac}
Rb5b g5b vg {1meg*rfac}
N5a o5b g5a t5 vss nmos_lvt l=20n nfin=8
N5b o5a g5b t5 vss nmos_lvt l=20n nfin=8
Nt5 t5 nb vss vss nmos_lvt l=40n nfin=4
R5a vdd o5a {65k*rfac}
R5b vdd o5b {65k*rfac}
Cw_g5a g5a vss {cw}
Cw_g5b g5b vss {cw}
Cw_t5 t5 vss {cw}
Cw_o5a o5a vss {cw}
Cw_o5b o5b vss {cw}

* demodulator at the reference
Cx3a o5a x3a {50f*cfac}
Cx3b o5b x3b {50f*cfac}
Rx3a x3a vg {1meg*rfac}
Rx3b x3b vg {1meg*rfac}
Nc3n1 x3a di p3 vss nmos_lvt l=20n nfin=1
Nc3p1 x3a dib p3 vdd pmos_lvt l=20n nfin=1
Nc3n2 x3b dib p3 vss nmos_lvt l=20n nfin=1
Nc3p2 x3b di p3 vdd pmos_lvt l=20n nfin=1
Nc3n3 x3b di m3 vss nmos_lvt l=20n nfin=1
Nc3p3 x3b dib m3 vdd pmos_lvt l=20n nfin=1
Nc3n4 x3a dib m3 vss nmos_lvt l=20n nfin=1
Nc3p4 x3a di m3 vdd pmos_lvt l=20n nfin=1
* 2.5 ns, short beside the first sections, so a code change reaches ved
* as fast as they pass it
Rp3 p3 p3f {50k*rfac}
Rm3 m3 m3f {50k*rfac}
Cp3 p3f vss {50f*cfac}
Cm3 m3f vss {50f*cfac}
Cw_x3a x3a vss {cw}
Cw_x3b x3b vss {cw}
Cw_p3 p3 vss {cw}
Cw_m3 m3 vss {cw}

* magnitude
* Two followers on one source node give the larger of p3f and m3f. They sit
* at vg less a gate drive like the replica's, so ved rests near 0.1 V with no
* ripple, low in the quantizer's ladder.
Nfa vdd p3f ved vss nmos_lvt l=20n nfin=2
Nfb vdd m3f ved vss nmos_lvt l=20n nfin=2
* 1 fin: about 2.5 uA
Nsk ved nb vss vss nmos_lvt l=40n nfin=1
Cved ved vss {100f*cfac}
Cw_p3f p3f vss {cw}
Cw_m3f m3f vss {cw}
Cw_p1f p1f vss {cw}
Cw_m1f m1f vss {cw}
Cw_vg vg vss {cw}

.ends envdet
