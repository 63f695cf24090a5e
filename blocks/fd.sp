* Beat-note frequency detector
.subckt fd refi divi divq en ib vc beat vdd vss

* Invert the reference clock
* 2 fins: drives the six clocked gates
Nkp ckb refi vdd vdd pmos_lvt l=20n nfin=2
Nkn ckb refi vss vss nmos_lvt l=20n nfin=2

* Sample divi on the rising refi edge
* The three flops are C2MOS master-slave pairs at 1 fin. Their outputs are dynamic while refi is low, so each one feeds gates only.
Nam1 am0 divi vdd vdd pmos_lvt l=20n nfin=1
Nam2 am refi am0 vdd pmos_lvt l=20n nfin=1
Nam3 am ckb am1 vss nmos_lvt l=20n nfin=1
Nam4 am1 divi vss vss nmos_lvt l=20n nfin=1
Nas1 as0 am vdd vdd pmos_lvt l=20n nfin=1
Nas2 a ckb as0 vdd pmos_lvt l=20n nfin=1
Nas3 a refi as1 vss nmos_lvt l=20n nfin=1
Nas4 as1 am vss vss nmos_lvt l=20n nfin=1

* Sample divq
Nbm1 bm0 divq vdd vdd pmos_lvt l=20n nfin=1
Nbm2 bm refi bm0 vdd pmos_lvt l=20n nfin=1
Nbm3 bm ckb bm1 vss nmos_lvt l=20n nfin=1
Nbm4 bm1 divq vss vss nmos_lvt l=20n nfin=1
Nbs1 bs0 bm vdd vdd pmos_lvt l=20n nfin=1
Nbs2 b ckb bs0 vdd pmos_lvt l=20n nfin=1
Nbs3 b refi bs1 vss nmos_lvt l=20n nfin=1
Nbs4 bs1 bm vss vss nmos_lvt l=20n nfin=1

* Delay the divq sample by one cycle
Ncm1 cm0 b vdd vdd pmos_lvt l=20n nfin=1
Ncm2 cm refi cm0 vdd pmos_lvt l=20n nfin=1
Ncm3 cm ckb cm1 vss nmos_lvt l=20n nfin=1
Ncm4 cm1 b vss vss nmos_lvt l=20n nfin=1
Ncs1 cs0 cm vdd vdd pmos_lvt l=20n nfin=1
Ncs2 b1 ckb cs0 vdd pmos_lvt l=20n nfin=1
Ncs3 b1 refi cs1 vss nmos_lvt l=20n nfin=1
Ncs4 cs1 cm vss vss nmos_lvt l=20n nfin=1

* Buffer the beat
Nbbp bb b vdd vdd pmos_lvt l=20n nfin=1
Nbbn bb b vss vss nmos_lvt l=20n nfin=1
* 2 fins: logic input and wire
Nbtp beat bb vdd vdd pmos_lvt l=20n nfin=2
Nbtn beat bb vss vss nmos_lvt l=20n nfin=2

* Invert the divi sample
Nabp ab a vdd vdd pmos_lvt l=20n nfin=1
Nabn ab a vss vss nmos_lvt l=20n nfin=1

* Pulse for one cycle when the divq sample rises
* A chattering divi sample can't pump, because it only steers a pulse that is absent at lock.
Npp1 pp0 bb vdd vdd pmos_lvt l=20n nfin=2
Npp2 p b1 pp0 vdd pmos_lvt l=20n nfin=2
Npn1 p bb vss vss nmos_lvt l=20n nfin=1
Npn2 p b1 vss vss nmos_lvt l=20n nfin=1

* Take the bias current
* A PMOS switch in series with the diode opens the bias path when en is low. An NMOS here stopped the operating point from converging.
Neip enb en vdd vdd pmos_lvt l=20n nfin=1
Nein enb en vss vss nmos_lvt l=20n nfin=1
Nen ng enb ib vdd pmos_lvt l=20n nfin=2
* 5 fins at 40n: 10 uA at low density for headroom in the sink
Nd ng ng vss vss nmos_lvt l=40n nfin=5

* Sink 30 uA when the sample steps backward
* 15 fins: three times the diode
Nsk sk ng vss vss nmos_lvt l=40n nfin=15
* 8 fins: both switches drop under 50 mV, so 28 uA remains at vc = 0.2 V
Nsa sa a sk vss nmos_lvt l=20n nfin=8
Nsp vc p sa vss nmos_lvt l=20n nfin=8

* Source 30 uA when the sample steps forward
* The switches sit in the 10 uA branch that feeds the PMOS diode, so the source has no series switch and keeps its headroom up to vc = 0.5 V.
Nmu mu ng vss vss nmos_lvt l=40n nfin=5
Nua ua ab mu vss nmos_lvt l=20n nfin=2
Nup pg p ua vss nmos_lvt l=20n nfin=2
Npd pg pg vdd vdd pmos_lvt l=40n nfin=4
* 1 fin: holds the source off between pulses
Nrp pg p vdd vdd pmos_lvt l=20n nfin=1
* 12 fins: three times the diode
Nsr vc pg vdd vdd pmos_lvt l=40n nfin=12

* Wire loads
Cw_ckb ckb vss {cw}
Cw_am0 am0 vss {cw}
Cw_am am vss {cw}
Cw_am1 am1 vss {cw}
Cw_as0 as0 vss {cw}
Cw_a a vss {cw}
Cw_as1 as1 vss {cw}
Cw_bm0 bm0 vss {cw}
Cw_bm bm vss {cw}
Cw_bm1 bm1 vss {cw}
Cw_bs0 bs0 vss {cw}
Cw_b b vss {cw}
Cw_bs1 bs1 vss {cw}
Cw_cm0 cm0 vss {cw}
Cw_cm cm vss {cw}
Cw_cm1 cm1 vss {cw}
Cw_cs0 cs0 vss {cw}
Cw_b1 b1 vss {cw}
Cw_cs1 cs1 vss {cw}
Cw_bb bb vss {cw}
Cw_ab ab vss {cw}
Cw_pp0 pp0 vss {cw}
Cw_p p vss {cw}
Cw_enb enb vss {cw}
Cw_ng ng vss {cw}
Cw_sk sk vss {cw}
Cw_sa sa vss {cw}
Cw_mu mu vss {cw}
Cw_ua ua vss {cw}
Cw_pg pg vss {cw}
.ends fd
