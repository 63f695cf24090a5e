* Transconductor with hold switch
.subckt tia v0 v0b hold vlo vmid vhi hsel0 hsel1 ib vc vdd vss

* Tail bias
* Hold shorts the mirror input, so the whole transconductor turns off and vc floats free of it.
* 4 fins at 40 nm: 10 uA mirror input
Nib ib ib vss vss nmos_lvt l=40n nfin=4
Nkill ib hold vss vss nmos_lvt l=20n nfin=2
* 8 fins: 20 uA tail, 10 uA a side
Ntail tail ib vss vss nmos_lvt l=40n nfin=8

* Input pair
* slvt keeps the tail above 0.1 V with the input near 0.31 V
* 32 fins: weak inversion, so the bias servo reaches its gm at slow, hot, 0.665 V with the
* resistors 20 % low, where 12 fins needed twice the current and the stack ran out of headroom
Nina da v0 tail vss nmos_slvt l=20n nfin=32
Ninb db v0b tail vss nmos_slvt l=20n nfin=32

* Diode loads and mirrors
* 4 PMOS fins at 10 uA, 2 NMOS fins on the 1:1 mirror to the sink
* slvt loads hold the pair's drains about 70 mV higher than lvt, for the same reason
Nla da da vdd vdd pmos_slvt l=40n nfin=4
Nlb db db vdd vdd pmos_slvt l=40n nfin=4
Nmb nd db vdd vdd pmos_slvt l=40n nfin=4
Nnd nd nd vss vss nmos_lvt l=40n nfin=2

* Output stage
* Each output is a self-cascode, a device six times wider on the mirror device's gate.
* The lower device then sits near 0.1 V and needs no cascode bias, which leaves vc 0.2 to 0.5 V.
Npo1 px da vdd vdd pmos_slvt l=40n nfin=4
Npo2 vc da px vdd pmos_slvt l=40n nfin=24
Nno1 nx nd vss vss nmos_lvt l=40n nfin=2
Nno2 vc nd nx vss nmos_lvt l=40n nfin=12

* Hold level select
* Resistor-loaded inverters give the inverse of hold and hsel1 for two FinFETs. They draw
* 2 uA only while their input is high, and their 3 ns rising edge only matters at hold entry.
Rhb vdd holdb {350k*rfac}
Nhb holdb hold vss vss nmos_lvt l=20n nfin=1
Rs1b vdd hsel1b {350k*rfac}
Ns1b hsel1b hsel1 vss vss nmos_lvt l=20n nfin=1

* Every level passes an NMOS with gate drive of at least 0.35 V or a PMOS with at least
* 0.35 V, so vlo leaves through NMOS devices and vhi through PMOS devices.
* 60 fins: about 0.2 kOhm a device at tt
Nrtn vc hold hs vss nmos_slvt l=20n nfin=60
Nrtp vc holdb hs vdd pmos_slvt l=20n nfin=60
Nsa hs hsel0 ha vss nmos_slvt l=20n nfin=60
Nsb hs hsel0 hb vdd pmos_slvt l=20n nfin=60
Nsal ha hsel1b vlo vss nmos_slvt l=20n nfin=60
Nsbh hb hsel1b vhi vdd pmos_slvt l=20n nfin=60
* 40 fins: vmid sits mid-rail, where both types conduct
Nsam ha hsel1 vmid vss nmos_slvt l=20n nfin=40
Nsbm hb hsel1 vmid vdd pmos_slvt l=20n nfin=40

* Wire load
Cw_tail tail vss {cw}
Cw_da da vss {cw}
Cw_db db vss {cw}
Cw_nd nd vss {cw}
Cw_px px vss {cw}
Cw_nx nx vss {cw}
Cw_hs hs vss {cw}
Cw_ha ha vss {cw}
Cw_hb hb vss {cw}
Cw_holdb holdb vss {cw}
Cw_hsel1b hsel1b vss {cw}
.ends tia
