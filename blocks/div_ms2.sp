* Master-slave divide by two
.subckt div_ms2 ck8 di dq vdd vss

* clock inverter
* 1 fin: ck8 runs at 500 MHz in lock at every ratio
Nn_ckb ck8b ck8 vss vss nmos_lvt l=20n nfin=1
Np_ckb ck8b ck8 vdd vdd pmos_lvt l=20n nfin=1

* feedback inverter
* The master is fed from a driven node, because a pass gate fed from the held slave node shares its charge.
Nn_fb dib di vss vss nmos_lvt l=20n nfin=1
Np_fb dib di vdd vdd pmos_lvt l=20n nfin=1

* master latch, open while ck8 is low
* dq follows the master, so it moves on the falling edge of ck8, a quarter period after di
Nn_tm dib ck8b m vss nmos_lvt l=20n nfin=1
Np_tm dib ck8 m vdd pmos_lvt l=20n nfin=1
* 2 fins: dq and di drive the ck2 pair of the retimer and their own feedback
Nn_im dq m vss vss nmos_lvt l=20n nfin=2
Np_im dq m vdd vdd pmos_lvt l=20n nfin=2
* rvt, 100 nm keeper: holds the state through the 1 ns half period and yields to a 1-fin pass gate
Nn_km m dq vss vss nmos_rvt l=100n nfin=1
Np_km m dq vdd vdd pmos_rvt l=100n nfin=1

* slave latch, open while ck8 is high
Nn_ts dq ck8 qs vss nmos_lvt l=20n nfin=1
Np_ts dq ck8b qs vdd pmos_lvt l=20n nfin=1
Nn_is di qs vss vss nmos_lvt l=20n nfin=2
Np_is di qs vdd vdd pmos_lvt l=20n nfin=2
Nn_ks qs di vss vss nmos_rvt l=100n nfin=1
Np_ks qs di vdd vdd pmos_rvt l=100n nfin=1

Cw_ck8b ck8b vss {cw}
Cw_m m vss {cw}
Cw_qs qs vss {cw}
Cw_dib dib vss {cw}
.ends div_ms2
