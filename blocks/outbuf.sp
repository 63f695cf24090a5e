* Output clock buffer

.subckt outbuf ck ckp ckn vdd vss

* isolating inverter
* 4 P, 3 N fins: under 1 fF on the ring output, and a trip point that keeps the
* output duty within about 1 % of 50 % when the ring's own output stage drives ck
Npi x ck vdd vdd pmos_lvt l=20n nfin=4
Nni x ck vss vss nmos_lvt l=20n nfin=3
Cw_x x vss {cw}

* true side
* The pass gate stands in for an inverter so that both sides have one stage of
* delay between x and their driver, which keeps the skew small before the aligners act.
Npt y vss x vdd pmos_lvt l=20n nfin=6
Nnt y vdd x vss nmos_lvt l=20n nfin=6
Cw_y y vss {cw}
* 24 fins: about 22 ps 20-80 % edge into 30 fF
Npp ckp y vdd vdd pmos_lvt l=20n nfin=24
Nnp ckp y vss vss nmos_lvt l=20n nfin=24

* complement side
* 6 fins: fanout 4 into the driver, same as the pass gate
Npc z x vdd vdd pmos_lvt l=20n nfin=6
Nnc z x vss vss nmos_lvt l=20n nfin=6
Cw_z z vss {cw}
Npn ckn z vdd vdd pmos_lvt l=20n nfin=24
Nnn ckn z vss vss nmos_lvt l=20n nfin=24

* cross-coupled aligners
* 4 fins: a sixth of the driver, enough to pull the crossings together
* without slowing the edges
Npa1 ckn ckp vdd vdd pmos_lvt l=20n nfin=4
Nna1 ckn ckp vss vss nmos_lvt l=20n nfin=4
Npa2 ckp ckn vdd vdd pmos_lvt l=20n nfin=4
Nna2 ckp ckn vss vss nmos_lvt l=20n nfin=4

.ends outbuf
