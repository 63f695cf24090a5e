* Centring integrator
.subckt track vt vmid hold en vtr vdd vss

* Control logic
Npeb enb en vdd vdd pmos_lvt l=20n nfin=1
Nneb enb en vss vss nmos_lvt l=20n nfin=1
Nphb holdb hold vdd vdd pmos_lvt l=20n nfin=1
Nnhb holdb hold vss vss nmos_lvt l=20n nfin=1

* Subthreshold constant-gm core
* In weak inversion the 8:1 pair gives a current of n*kT/q*ln(8)/Rc, so a device run from
* it has a gm that follows 1/Rc and does not move with temperature or process.
Nc1 ng ng vss vss nmos_rvt l=100n nfin=4
Nc2 pg ng ns vss nmos_rvt l=100n nfin=32
Rc ns vss {870k*rfac}
Npc1 ng pg vdd vdd pmos_rvt l=100n nfin=4
Npc2 pg pg vdd vdd pmos_rvt l=100n nfin=4

* Enable and start-up
* rvt keeps the off-state leakage of the enable devices far below the core current.
Npen pg en vdd vdd pmos_rvt l=40n nfin=1
Nnen ng enb vss vss nmos_rvt l=40n nfin=1

* su is precharged while en is low and kicks the core when en rises. Once the core runs,
* a quarter-size copy of the core PMOS loses to a full copy of the core NMOS, so su sits a
* few mV above vss at every corner, unlike a fixed weak pull-up.
Npre su en vdd vdd pmos_lvt l=20n nfin=1
Npsu su pg vdd vdd pmos_rvt l=100n nfin=1
Nnsu su ng vss vss nmos_rvt l=100n nfin=4
Nst pg su sk vss nmos_rvt l=40n nfin=1
Nsk sk en vss vss nmos_lvt l=20n nfin=1

* Tail
* 1 fin against the 4-fin diode gives a quarter of the core current
Ntail tn ng vss vss nmos_rvt l=100n nfin=1
Ntsw tail holdb tn vss nmos_lvt l=20n nfin=1

* Input pair and loads
Nina da vt tail vss nmos_lvt l=40n nfin=16
Ninb db vmid tail vss nmos_lvt l=40n nfin=16
Nla da da vdd vdd pmos_rvt l=200n nfin=16
Nlb db db vdd vdd pmos_rvt l=200n nfin=16
Nmb nd db vdd vdd pmos_rvt l=200n nfin=15
Nnd nd nd vss vss nmos_rvt l=200n nfin=18

* Output
Npo vtr da vdd vdd pmos_rvt l=200n nfin=16
Nno vtr nd vss vss nmos_rvt l=200n nfin=16
Cint vtr vss {30p*cfac}

* Park switch
Nhn vtr hold vmid vss nmos_lvt l=20n nfin=2
Nhp vtr holdb vmid vdd pmos_lvt l=20n nfin=2

* Wire load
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
