* Bias generator
.subckt bias en ibn ibp ib_tia ib_fd ib_ed ibr vlo vmid vhi vdd vss

* Reference core
* An lvt diode against a degenerated slvt device at equal density, so I*Rc is the threshold
* difference of the two flavours (about 50 mV), which hardly moves with temperature.
Nc1 ng ng vss vss nmos_lvt l=20n nfin=12
Nc2 d2 ng ns vss nmos_slvt l=20n nfin=12
Rc ns vss {4.8k*rfac}

* Core cascode and mirror
* Ncas holds the drain of Nc2 near 0.1 V whatever the supply, because Nc2 runs with only
* 50 mV across it and its current followed the supply by 1.4 %. Every PMOS mirror is a
* self-cascode (4 fins under 24) for the same reason.
Ncas pg ng d2 vss nmos_slvt l=20n nfin=48
Npc1 pc1 pg vdd vdd pmos_lvt l=40n nfin=4
Npc1c ng pg pc1 vdd pmos_lvt l=40n nfin=24
Npc2 pc2 pg vdd vdd pmos_lvt l=40n nfin=4
Npc2c pg pg pc2 vdd pmos_lvt l=40n nfin=24

* Start-up
* 1 fin rvt, 200 nm, against 16 fins slvt: the trip point sits far below the running ng,
* and the crowbar current stays small. The rvt kicker ignores a partly raised su.
* The kicker is gated by en, because an inverter fed from en stalled the transient.
Npsi su ng vdd vdd pmos_rvt l=200n nfin=1
Nsi su ng vss vss nmos_slvt l=20n nfin=16
Nst pg su sk vss nmos_rvt l=40n nfin=1
Nsk sk en vss vss nmos_lvt l=20n nfin=1

* Enable
Npen pg en vdd vdd pmos_lvt l=20n nfin=2

* Source mirrors
Npo1 po1 pg vdd vdd pmos_lvt l=40n nfin=4
Npo1c ibn pg po1 vdd pmos_lvt l=40n nfin=24
Npo3 po3 pg vdd vdd pmos_lvt l=40n nfin=4
Npo3c ib_fd pg po3 vdd pmos_lvt l=40n nfin=24
Npo4 po4 pg vdd vdd pmos_lvt l=40n nfin=4
Npo4c ib_ed pg po4 vdd pmos_lvt l=40n nfin=24

* Sink mirrors
Npr pr pg vdd vdd pmos_lvt l=40n nfin=4
Nprc ibd pg pr vdd pmos_lvt l=40n nfin=24
Nrd ibd ibd vss vss nmos_lvt l=40n nfin=8
No5 ibp ibd vss vss nmos_lvt l=40n nfin=8

* Ring share
* Unfiltered, because the ring's PMOS line filter takes out this share's noise together with its own diode's.
* It has a diode of its own, so the ring's start does not kick ibp and the servo through ibd.
Nprr prr pg vdd vdd pmos_lvt l=40n nfin=4
Nprrc ibq pg prr vdd pmos_lvt l=40n nfin=24
Nrq ibq ibq vss vss nmos_lvt l=40n nfin=8
Nro ibr ibq vss vss nmos_lvt l=40n nfin=132

* Transconductor replica
* A half-size copy of the transconductor, output stage included, sees dV = I*Rga across its
* inputs. A second output stage takes the two drain currents the other way round, so the
* difference of the two outputs is twice the replica's gm times dV and free of the output
* stage's own offset.
Npg pga pg vdd vdd pmos_lvt l=40n nfin=4
Npgc ga pg pga vdd pmos_lvt l=40n nfin=24
Rga ga gb {1.34k*rfac}
Rgb gb vss {33k*rfac}
Nra ra ga rt vss nmos_slvt l=20n nfin=16
Nrb rb gb rt vss nmos_slvt l=20n nfin=16
Npa ra ra vdd vdd pmos_slvt l=40n nfin=2
Npb rb rb vdd vdd pmos_slvt l=40n nfin=2

* Replica outputs
Npxa pxa ra vdd vdd pmos_slvt l=40n nfin=2
Npxac xo ra pxa vdd pmos_slvt l=40n nfin=12
Npma rma rb vdd vdd pmos_slvt l=40n nfin=2
Nnma rma rma vss vss nmos_lvt l=40n nfin=1
Nnxa nxa rma vss vss nmos_lvt l=40n nfin=1
Nnxac xo rma nxa vss nmos_lvt l=40n nfin=6
Npxb pxb rb vdd vdd pmos_slvt l=40n nfin=2
Npxbc y rb pxb vdd pmos_slvt l=40n nfin=12
Npmb rmb ra vdd vdd pmos_slvt l=40n nfin=2
Nnmb rmb rmb vss vss nmos_lvt l=40n nfin=1
Nnxb nxb rmb vss vss nmos_lvt l=40n nfin=1
Nnxbc y rmb nxb vss nmos_lvt l=40n nfin=6

* Servo comparison
* The second output sinks about I/8 into the diode at y, which is copied into x, so x sums
* the two outputs' difference. Ntg takes I/4, and x settles when the replica's gm is
* 1/(8*Rga) and the transconductor's 1/(4*Rga). Ncg holds the first output near vc's own
* level, because the composite devices lost 10 % of gain when it sat at 0.2 V.
Npy py y vdd vdd pmos_lvt l=40n nfin=1
Npyc y y py vdd pmos_lvt l=40n nfin=6
Npz pz y vdd vdd pmos_lvt l=40n nfin=1
Npzc x y pz vdd pmos_lvt l=40n nfin=6
Ntg xo ibd vss vss nmos_lvt l=40n nfin=2
Ncg x vhi xo vss nmos_slvt l=20n nfin=4
Npex x en vdd vdd pmos_lvt l=20n nfin=1
Cx x vss {0.5p*cfac}

* Servo tail and transconductor bias
Nps tg x vdd vdd pmos_lvt l=40n nfin=6
Ntd tg tg vss vss nmos_lvt l=40n nfin=4
Nrt rt tg vss vss nmos_lvt l=40n nfin=4
Npt ib_tia x vdd vdd pmos_lvt l=40n nfin=6

* Hold levels
* The ladder draws 50 uA at 0.7 V, and the bottom resistor is short by the switch's 0.3 kOhm.
Rl1 vdd vhi {4k*rfac}
Rl2 vhi vmid {3k*rfac}
Rl3 vmid vlo {3k*rfac}
Rl4 vlo lb {3.7k*rfac}
Nlsw lb en vss vss nmos_lvt l=20n nfin=16

* Wire load
Cw_ng ng vss {cw}
Cw_ns ns vss {cw}
Cw_d2 d2 vss {cw}
Cw_pc1 pc1 vss {cw}
Cw_pc2 pc2 vss {cw}
Cw_po1 po1 vss {cw}
Cw_po3 po3 vss {cw}
Cw_po4 po4 vss {cw}
Cw_pr pr vss {cw}
Cw_pga pga vss {cw}
Cw_pg pg vss {cw}
Cw_su su vss {cw}
Cw_sk sk vss {cw}
Cw_ibd ibd vss {cw}
Cw_prr prr vss {cw}
Cw_ibq ibq vss {cw}
Cw_ga ga vss {cw}
Cw_gb gb vss {cw}
Cw_ra ra vss {cw}
Cw_rb rb vss {cw}
Cw_pxa pxa vss {cw}
Cw_rma rma vss {cw}
Cw_nxa nxa vss {cw}
Cw_pxb pxb vss {cw}
Cw_rmb rmb vss {cw}
Cw_nxb nxb vss {cw}
Cw_x x vss {cw}
Cw_xo xo vss {cw}
Cw_y y vss {cw}
Cw_py py vss {cw}
Cw_pz pz vss {cw}
Cw_rt rt vss {cw}
Cw_tg tg vss {cw}
Cw_lb lb vss {cw}
.ends bias
