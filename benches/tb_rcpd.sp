RCPD testbench
.include header.spice
.include cells.spice

.param period=4n tr=20p high={2n-20p} error={10*period/360}

* Clock drivers
.subckt tb_driver in out vdd vss
Rs in g 100
Nn out g vss vss nmos_lvt l=20n nfin=4
Np out g vdd vdd pmos_lvt l=20n nfin=6
.ends

* Divider phases, each source inverted by its driver
.subckt tb_divider divi divib divq divqb vdd vss delay=0
Vsi si vss PULSE(0 {vdd} {delay} {tr} {tr} {high} {period})
Vsib sib vss PULSE(0 {vdd} {delay+2n} {tr} {tr} {high} {period})
Vsq sq vss PULSE(0 {vdd} {delay+1n} {tr} {tr} {high} {period})
Vsqb sqb vss PULSE(0 {vdd} {delay+3n} {tr} {tr} {high} {period})
Xi si divi vdd vss tb_driver
Xib sib divib vdd vss tb_driver
Xq sq divq vdd vss tb_driver
Xqb sqb divqb vdd vss tb_driver
.ends

* Detector with its own supply, tails from a bias block and a transconductor as load
* The bias runs from the shared supply, so power_uw stays the detector's own.
.subckt tb_detector refi refib refq refqb divi divib divq divqb trim0 trim1 trim2 trim3 v0 v0b vc vlo vmid vhi vdd vload vss
Xbias vload ibn ibp ibt_b ibf_b ibe_b ibr_b vlo_b vmid_b vhi_b vload vss bias
Xpd refi refib refq refqb divi divib divq divqb trim0 trim1 trim2 trim3 ibn ibp v0 v0b vdd vss rcpd
Ibt vload ibt 10u
Xtia v0 v0b vss vlo vmid vhi vss vss ibt vc vload vss tia
.ends

* Supplies and levels
Vdrv vdrv 0 {vdd}
Vone one 0 {vdd}
Vvc vc 0 0.35
Vlo vlo 0 0.2
Vmid vmid 0 0.35
Vhi vhi 0 0.5

* Reference phases
Vsri sri 0 PULSE(0 {vdd} 0 {tr} {tr} {high} {period})
Vsrib srib 0 PULSE(0 {vdd} 2n {tr} {tr} {high} {period})
Vsrq srq 0 PULSE(0 {vdd} 1n {tr} {tr} {high} {period})
Vsrqb srqb 0 PULSE(0 {vdd} 3n {tr} {tr} {high} {period})
Xdri sri refi vdrv 0 tb_driver
Xdrib srib refib vdrv 0 tb_driver
Xdrq srq refq vdrv 0 tb_driver
Xdrqb srqb refqb vdrv 0 tb_driver

* Divider at 0 and +/-10 degrees, a positive error delaying the divider
Xd0 di0 dib0 dq0 dqb0 vdrv 0 tb_divider delay=0
Xdp dip dibp dqp dqbp vdrv 0 tb_divider delay={error}
Xdm dim dibm dqm dqbm vdrv 0 tb_divider delay={period-error}

* Detectors at 0011, and one at 0000
Vdda vdda 0 {vdd}
Xa refi refib refq refqb di0 dib0 dq0 dqb0 one one 0 0 v0a v0ba vc vlo vmid vhi vdda vdrv 0 tb_detector
Vddp vddp 0 {vdd}
Xp refi refib refq refqb dip dibp dqp dqbp one one 0 0 v0p v0bp vc vlo vmid vhi vddp vdrv 0 tb_detector
Vddm vddm 0 {vdd}
Xm refi refib refq refqb dim dibm dqm dqbm one one 0 0 v0m v0bm vc vlo vmid vhi vddm vdrv 0 tb_detector
Vddz vddz 0 {vdd}
Xz refi refib refq refqb di0 dib0 dq0 dqb0 0 0 0 0 v0z v0bz vc vlo vmid vhi vddz vdrv 0 tb_detector

* A 1 GOhm shunt on every node lets the operating point and the enable edges converge at ss_cold
.option rshunt=1e9
.tran 2p 24n 0 2p

* Average and ripple over the last two reference cycles
.meas tran vpd_0_mv avg par('1000*(v(v0a)-v(v0ba))') from=16n to=24n
.meas tran vpd_p10_mv avg par('1000*(v(v0p)-v(v0bp))') from=16n to=24n
.meas tran vpd_m10_mv avg par('1000*(v(v0m)-v(v0bm))') from=16n to=24n
.meas tran kpd_v_per_rad param='(vpd_p10_mv-vpd_m10_mv)/1000/0.34906585'
.meas tran vcm_v avg par('(v(v0a)+v(v0ba))/2') from=16n to=24n
.meas tran ripple_mv pp par('1000*(v(v0a)-v(v0ba))') from=16n to=24n
.meas tran ripple_0000_mv pp par('1000*(v(v0z)-v(v0bz))') from=16n to=24n
.meas tran vpd_0000_mv avg par('1000*(v(v0z)-v(v0bz))') from=16n to=24n
.meas tran vcm_0000_v avg par('(v(v0z)+v(v0bz))/2') from=16n to=24n
.meas tran power_uw avg par('-1e6*vdd*i(Vdda)') from=16n to=24n
