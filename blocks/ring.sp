* Three-stage banded ring oscillator

.subckt ring vt vtr en hold ibr band0 band1 band2 band3 band4 ck vdd vss

* enable inverter
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1
Nenn enb en vss vss nmos_lvt l=20n nfin=1

* line bypass control
* run is high only while en is high and hold is low, and byp is its inverse.
Nrunp1 runp hold vdd vdd pmos_lvt l=20n nfin=2
Nrunp2 run enb runp vdd pmos_lvt l=20n nfin=2
Nrunn1 run hold vss vss nmos_lvt l=20n nfin=1
Nrunn2 run enb vss vss nmos_lvt l=20n nfin=1
Nbypp byp run vdd vdd pmos_lvt l=20n nfin=1
Nbypn byp run vss vss nmos_lvt l=20n nfin=1

* fixed share
* The bias block sinks ibr straight from the mirror node, so the fixed share follows neither en nor vdd.

* centring trim
* slvt, so that the trim still moves the band by over 10 % at ss_cold, where the gate sees only 0.15 to 0.515 V.
* Its share also tracks the transistor corner, which narrows the spread of Kvco over corners.
Nvtr ibr vtr st vss nmos_slvt l=40n nfin=16
Ntsw st en vss vss nmos_lvt l=20n nfin=16

* fixed-share mirror diode
* slvt: a low diode drop keeps ibr high, so the centring device stays saturated
Ndio ibr ibr vdd vdd pmos_slvt l=40n nfin=80

* PMOS line filter
* 150 pF and 20 kOhm: the resistor's and the diode's noise under a tenth of the stages' jitter at ff_cold
Rpl ibr pb {20k*rfac}
Cpl pb vdd {150p*cfac}
* 48 slvt fins: a few hundred ohms at 0.35 V of gate drive, small beside the diode's 1/gm
Npsw ibr run pb vdd pmos_slvt l=20n nfin=48

* NMOS line and its filter
* 20 into 18 fins: NMOS starver gate at the same current density as the PMOS side
Nmir nb pb vdd vdd pmos_slvt l=40n nfin=20
Nndio nb nb vss vss nmos_lvt l=40n nfin=18
* 300 pF: the ring is about four times as sensitive to this line as to the PMOS line
Rnl nb nbf {20k*rfac}
Cnl nbf vss {300p*cfac}
* 48 slvt fins: as on the PMOS line
* In bypass Cnl settles on the diode's 1/gm, about 300 ns at tt, which the hold outlasts. Keep
* switched copies of the mirror off this node: their off-state leakage at hot moves nb between
* the bypassed and the filtered state, and the ring's rate with it after every hold.
Nnsw nb byp nbf vss nmos_slvt l=20n nfin=48

* tuning path
* vt reaches the stages through mirrors of current gain 5/3 with no filter, so the loop's control path
* keeps its speed. The low gain keeps the noise of the path's diodes near that of the controls they
* feed, at the cost of about seven times the diode current that a gain-12 mirror would need.
* 384 slvt fins and 1.17 kOhm: six times the first tuning share at the same density and drop, so the
* resistor still sets most of the transconductance and Kvco follows 1/rfac as ibr does.
Nvn ivt vt sv vss nmos_slvt l=40n nfin=384
Rvn sv sn {1.17k*rfac}
Nvsw sn en vss vss nmos_lvt l=20n nfin=96
* 120 fins: about the fixed-share diode's current density
Nvd ivt ivt vdd vdd pmos_slvt l=40n nfin=120
* 89 into 75 fins: the NMOS controls get 0.74 of the PMOS controls' current, as the starvers do
Nvm nvd ivt vdd vdd pmos_slvt l=40n nfin=89
Nvnd nvd nvd vss vss nmos_lvt l=40n nfin=75

* shutdown clamps
* 2 fins: only have to hold the bias lines at the rails when en is low
Npoff ibr en vdd vdd pmos_lvt l=20n nfin=2
Nnoff nb enb vss vss nmos_lvt l=20n nfin=2
Npvoff ivt en vdd vdd pmos_lvt l=20n nfin=2
Nnvoff nvd enb vss vss nmos_lvt l=20n nfin=2
* 1 fin: parks n3 high so the buffer draws no current and the ring restarts from a known state
Nhold n3 en vdd vdd pmos_lvt l=20n nfin=1

* ring
Xst1 n3 n1 pb nbf ivt nvd band0 band1 band2 band3 band4 vdd vss ring_stage
Xst2 n1 n2 pb nbf ivt nvd band0 band1 band2 band3 band4 vdd vss ring_stage
Xst3 n2 n3 pb nbf ivt nvd band0 band1 band2 band3 band4 vdd vss ring_stage

* output buffer
* 6/4 fins: 13 to 16 ps edges (20 to 80 %) into the divider, buffer and retimer at tt, and a small load on n3
Nckp ck n3 vdd vdd pmos_lvt l=20n nfin=6
Nckn ck n3 vss vss nmos_lvt l=20n nfin=4

* wire loads
Cw_enb enb vss {cw}
Cw_runp runp vss {cw}
Cw_run run vss {cw}
Cw_byp byp vss {cw}
Cw_pb pb vss {cw}
Cw_nb nb vss {cw}
Cw_nbf nbf vss {cw}
Cw_ivt ivt vss {cw}
Cw_nvd nvd vss {cw}
Cw_sv sv vss {cw}
Cw_sn sn vss {cw}
Cw_st st vss {cw}
Cw_n1 n1 vss {cw}
Cw_n2 n2 vss {cw}
Cw_n3 n3 vss {cw}
.ends ring

.subckt ring_stage in out pb nb pv nv b0 b1 b2 b3 b4 vdd vss

* starved inverter
* Starvers at 12 times the fixed-share diode, l=40n for lower flicker noise. The inverter pair is sized so that the starvers set the current.
Npst pt pb vdd vdd pmos_slvt l=40n nfin=960
Npinv out in pt vdd pmos_lvt l=20n nfin=384
Nninv out in nt vss nmos_lvt l=20n nfin=256
Nnst nt nb vss vss nmos_lvt l=40n nfin=640

* tuning controls
* 5/3 of their diodes' fins, which gives the Kvco that the shared mirror gave
Npct pt pv vdd vdd pmos_slvt l=40n nfin=200
Nnct nt nv vss vss nmos_lvt l=40n nfin=125

* fixed load
* 992 fins: sets the band-0 node load, so the bank unit is about 3.2 % of it
Nload vss out vss vss nmos_lvt l=40n nfin=992

* switched capacitor bank
* Gate on the stage output, channel returned to vss through the band switch. Unit 64 fins (l=40n), switches at half the capacitor fins for a few ps of RC.
Ncap0 cb0 out cb0 vss nmos_lvt l=40n nfin=64
Nsw0 cb0 b0 vss vss nmos_lvt l=20n nfin=32
Ncap1 cb1 out cb1 vss nmos_lvt l=40n nfin=128
Nsw1 cb1 b1 vss vss nmos_lvt l=20n nfin=64
Ncap2 cb2 out cb2 vss nmos_lvt l=40n nfin=256
Nsw2 cb2 b2 vss vss nmos_lvt l=20n nfin=128
Ncap3 cb3 out cb3 vss nmos_lvt l=40n nfin=512
Nsw3 cb3 b3 vss vss nmos_lvt l=20n nfin=256
Ncap4 cb4 out cb4 vss nmos_lvt l=40n nfin=1024
Nsw4 cb4 b4 vss vss nmos_lvt l=20n nfin=512

* wire loads
Cw_pt pt vss {cw}
Cw_nt nt vss {cw}
Cw_cb0 cb0 vss {cw}
Cw_cb1 cb1 vss {cw}
Cw_cb2 cb2 vss {cw}
Cw_cb3 cb3 vss {cw}
Cw_cb4 cb4 vss {cw}
.ends ring_stage
