* Centring integrator
.subckt track vt vmid hold en vtr vdd vss

* Invert en and hold
Npeb enb en vdd vdd pmos_lvt l=20n nfin=1
Nneb enb en vss vss nmos_lvt l=20n nfin=1
Nphb holdb hold vdd vdd pmos_lvt l=20n nfin=1
Nnhb holdb hold vss vss nmos_lvt l=20n nfin=1

* Set the core current
* In weak inversion the 8:1 pair gives n*kT/q*ln(8)/Rc, about 66 nA at tt. A device run from
* it has a gm of ln(8)/Rc times its share of the current, which follows 1/Rc and not temperature.
Nc1 ng ng vss vss nmos_rvt l=100n nfin=4
Nc2 pg ng ns vss nmos_rvt l=100n nfin=32
Rc ns vss {870k*rfac}
Npc1 ng pg vdd vdd pmos_rvt l=100n nfin=4
Npc2 pg pg vdd vdd pmos_rvt l=100n nfin=4

* Stop the core while en is low
Npen pg en vdd vdd pmos_rvt l=40n nfin=1
Nnen ng enb vss vss nmos_rvt l=40n nfin=1

* Start the core
* su is precharged while en is low and kicks the core when en rises. Once the core runs, a
* quarter-size copy of the core PMOS loses to a full copy of the core NMOS and su sits a few
* mV above vss. A fixed weak pull-up held su at 0.2 V at ff_hot and doubled the current.
Npre su en vdd vdd pmos_lvt l=20n nfin=1
Npsu su pg vdd vdd pmos_rvt l=100n nfin=1
Nnsu su ng vss vss nmos_rvt l=100n nfin=4
Nst pg su sk vss nmos_rvt l=40n nfin=1
Nsk sk en vss vss nmos_lvt l=20n nfin=1

* Mirror the tail
* 1 fin against the 4-fin diode gives a quarter of the core current, and hold opens it
Ntail tn ng vss vss nmos_rvt l=100n nfin=1
Ntsw tail holdb tn vss nmos_lvt l=20n nfin=1

* Compare vt with vmid
Nina da vt tail vss nmos_lvt l=40n nfin=32
Ninb db vmid tail vss nmos_lvt l=40n nfin=32
Nla da da vdd vdd pmos_rvt l=200n nfin=32
Nlb db db vdd vdd pmos_rvt l=200n nfin=32
* Nmb and Nnd are 30 and 36 fins to cancel a systematic offset. At tt a mirror output carries
* about 6 % more than its diode for 0.2 V more drain voltage, and the sink path passes two
* mirrors, one of them with a drain 0.35 V away from its diode's.
Nmb nd db vdd vdd pmos_rvt l=200n nfin=30
Nnd nd nd vss vss nmos_rvt l=200n nfin=36

* Integrate onto vtr
Npo vtr da vdd vdd pmos_rvt l=200n nfin=32
Nno vtr nd vss vss nmos_rvt l=200n nfin=32
Cint vtr vss {30p*cfac}

* Park vtr at vmid
Nhn vtr hold vmid vss nmos_lvt l=20n nfin=2
Nhp vtr holdb vmid vdd pmos_lvt l=20n nfin=2

* Load every local net
Cw_enb enb vss {cw}
Cw_holdb holdb vss {cw}
Cw_ng ng vss {cw}
Cw_pg pg vss {cw}
Cw_ns ns vss {cw}
Cw_su su vss {cw}
Cw_sk sk vss {cw}
Cw_tn tn vss {cw}
Cw_tail tail vss {cw}
Cw_da da vss {cw}
Cw_db db vss {cw}
Cw_nd nd vss {cw}
.ends track
