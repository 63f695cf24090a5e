* Ripple-compensation phase detector
.subckt rcpd refi refib refq refqb divi divib divq divqb trim0 trim1 trim2 trim3 ibn ibp v0 v0b vdd vss

* NMOS bias mirror
* 8 fins: input of 1/8-fin trim units and a 1.25x primary tail
Nbn ibn ibn vss vss nmos_lvt l=40n nfin=8
* 10 fins: 12.5 uA primary tail
* Both tails are kept small and the load large, because the tails follow 1/rfac. At slow, hot,
* 0.665 V with the resistors 20 % low, 20 uA tails fell out of saturation and lost a fifth of Kpd.
Ntn tailn ibn vss vss nmos_lvt l=40n nfin=10

* Primary mixer, refi x divq
* 2 fins slvt: switch drop under 30 mV at 12.5 uA, and more tail headroom than lvt at slow and hot
* for the same gate load on refiq and the divider
Nri ni refi tailn vss nmos_slvt l=20n nfin=2
Nrib nib refib tailn vss nmos_slvt l=20n nfin=2
Nqa v0 divq ni vss nmos_slvt l=20n nfin=2
Nqb v0b divqb ni vss nmos_slvt l=20n nfin=2
Nqc v0b divq nib vss nmos_slvt l=20n nfin=2
Nqd v0 divqb nib vss nmos_slvt l=20n nfin=2

* Trimmed PMOS bias
* The trim units add current to the PMOS diode, so every trim bit drives an NMOS switch
* at ground and needs no inverse. ibp alone gives 80 % and each unit adds 10 %.
* 1 fin: 1.25 uA unit from the 8-fin NMOS diode
Nu0 tu0 ibn vss vss nmos_lvt l=40n nfin=1
Nu1 tu1 ibn vss vss nmos_lvt l=40n nfin=1
Nu2 tu2 ibn vss vss nmos_lvt l=40n nfin=1
Nu3 tu3 ibn vss vss nmos_lvt l=40n nfin=1
Ns0 ibp trim0 tu0 vss nmos_lvt l=20n nfin=1
Ns1 ibp trim1 tu1 vss nmos_lvt l=20n nfin=1
Ns2 ibp trim2 tu2 vss nmos_lvt l=20n nfin=1
Ns3 ibp trim3 tu3 vss nmos_lvt l=20n nfin=1
* 8 fins: 12.5 uA in the diode at 0011 gives a 12.5 uA tail, equal to the primary one,
* which puts the smallest ripple at code 0011 at tt
Nbp ibp ibp vdd vdd pmos_lvt l=40n nfin=8
Ntp tailp ibp vdd vdd pmos_lvt l=40n nfin=8

* Complementary mixer, refq x divi
* 3 fins slvt: the PMOS switches match the NMOS drop
Npq pq refqb tailp vdd pmos_slvt l=20n nfin=3
Npqb pqb refq tailp vdd pmos_slvt l=20n nfin=3
Npa v0 divib pq vdd pmos_slvt l=20n nfin=3
Npb v0b divi pq vdd pmos_slvt l=20n nfin=3
Npc v0b divib pqb vdd pmos_slvt l=20n nfin=3
Npd v0 divi pqb vdd pmos_slvt l=20n nfin=3

* Load and output pole
* 11.5 kOhm sets Kpd near 0.18 V/rad, and 50 fF puts the pole near 250 MHz
Rl0 v0 cm {11.5k*rfac}
Rl1 v0b cm {11.5k*rfac}
Co0 v0 vss {50f*cfac}
Co1 v0b vss {50f*cfac}

* Common-mode feedback
* vref is half the supply, so the output common mode follows vdd/2
* About 7.8 uA is fed into cm, and the pair side at cm sinks it plus the P-N tail
* difference, which stays between 5 and 13 uA of the 18.75 uA tail over the trim range.
Rr0 vdd vref {350k*rfac}
Rr1 vref vss {350k*rfac}
Nxp cm ibp vdd vdd pmos_lvt l=40n nfin=5
* 8 fins slvt: weak inversion at 9 uA keeps the pair's source near 0.15 V
Nca cm cm tailc vss nmos_slvt l=40n nfin=8
Ncb vdd vref tailc vss nmos_slvt l=40n nfin=8
* 15 fins: 18.75 uA
Ntc tailc ibn vss vss nmos_lvt l=40n nfin=15

* Wire load
Cw_tailn tailn vss {cw}
Cw_ni ni vss {cw}
Cw_nib nib vss {cw}
Cw_tu0 tu0 vss {cw}
Cw_tu1 tu1 vss {cw}
Cw_tu2 tu2 vss {cw}
Cw_tu3 tu3 vss {cw}
Cw_tailp tailp vss {cw}
Cw_pq pq vss {cw}
Cw_pqb pqb vss {cw}
Cw_cm cm vss {cw}
Cw_vref vref vss {cw}
Cw_tailc tailc vss {cw}
.ends rcpd
