* Bias generator
.subckt bias en ibn ibp ib_tia ib_fd ib_ed vlo vmid vhi vdd vss

* Constant-gm core
* 12 fins slvt at 10 uA: the same device and density as the transconductor's input pair,
* so that its gm follows 1/Rc. 48 fins give the 4:1 density step across Rc.
Nc1 ng ng vss vss nmos_slvt l=20n nfin=12
Nc2 pg ng ns vss nmos_slvt l=20n nfin=48
Rc ns vss {4.7k*rfac}
Npc1 ng pg vdd vdd pmos_lvt l=40n nfin=4
Npc2 pg pg vdd vdd pmos_lvt l=40n nfin=4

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

* Output mirrors
* 4 fins: 1:1 with the core diode
Npo1 ibn pg vdd vdd pmos_lvt l=40n nfin=4
Npo2 ib_tia pg vdd vdd pmos_lvt l=40n nfin=4
Npo3 ib_fd pg vdd vdd pmos_lvt l=40n nfin=4
Npo4 ib_ed pg vdd vdd pmos_lvt l=40n nfin=4
* 10 fins: Nc1 runs about 15 % above Nc2, because Npc1 sits at a higher drain voltage
* than the diode, and the outputs copy Nc2.
No5 ibp ng vss vss nmos_slvt l=20n nfin=10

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
Cw_pg pg vss {cw}
Cw_su su vss {cw}
Cw_sk sk vss {cw}
Cw_lb lb vss {cw}
.ends bias
