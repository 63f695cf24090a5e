* Ring structure for the noise reader's tests
.subckt ring vt vtr en ibr band0 band1 band2 band3 band4 ck vdd vss
Ndio ibr ibr vdd vdd pmos_slvt l=40n nfin=80
Nndio nb nb vss vss nmos_lvt l=40n nfin=18
Xst1 n3 n1 ibr nb band0 band1 band2 band3 band4 vdd vss ring_stage
Xst2 n1 n2 ibr nb band0 band1 band2 band3 band4 vdd vss ring_stage
Xst3 n2 n3 ibr nb band0 band1 band2 band3 band4 vdd vss ring_stage
.ends ring

.subckt ring_stage in out pb nb b0 b1 b2 b3 b4 vdd vss
Npst pt pb vdd vdd pmos_slvt l=40n nfin=960
.ends ring_stage
