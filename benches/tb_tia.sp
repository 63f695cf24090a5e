TIA testbench
.include header.spice
.include cells.spice

* Logic drivers
.subckt tb_driver in out vdd vss
Rs in g 100
Nn out g vss vss nmos_lvt l=20n nfin=2
Np out g vdd vdd pmos_lvt l=20n nfin=3
.ends

Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
* Hold levels scale with the supply, as the bias ladder's do
.param lo={vdd*2/7} mid={vdd/2} hi={vdd*5/7}
Vlo vlo 0 {lo}
Vmid vmid 0 {mid}
Vhi vhi 0 {hi}

* Input from the detector's 11.5 kOhm outputs
Vcm cm 0 0.35
Vdiff dp cm PWL(0 0 30n 0 31n 10m 50n 10m 51n -10m 70n -10m 71n 0 190n 0 191n 150m 230n 150m 231n -150m
+ 270n -150m 271n 150m 290n 150m 291n -150m 310n -150m 311n 0)
Ep v0s cm dp cm 0.5
En v0bs cm dp cm -0.5
Rp v0s v0 11.5k
Rn v0bs v0b 11.5k

* Transconductance, output resistance and range with vc forced
Vforce vc 0 PWL(0 0.35 70n 0.35 71n 0.2 90n 0.2 91n 0.25 110n 0.25 111n 0.3 130n 0.3 131n 0.4 150n 0.4
+ 151n 0.45 170n 0.45 171n 0.5 190n 0.5 191n 0.15 210n 0.15 211n 0.55 230n 0.55 231n 0.15 250n 0.15
+ 251n 0.55 270n 0.55 271n 0.35 310n 0.35 311n {lo+0.01} 330n {lo+0.01} 331n {hi-0.01} 350n {hi-0.01}
+ 351n {mid-0.01} 370n {mid-0.01} 371n {mid+0.01} 390n {mid+0.01})
Iib vdd iba 10u
* Drive hold and hsel through inverters, so the sources carry the inverse
Vh_a sha 0 PWL(0 {vdd} 310n {vdd} 310.1n 0)
Vs0_a ss0a 0 PWL(0 {vdd} 300n {vdd} 300.1n 0 330n 0 330.1n {vdd} 350n {vdd} 372n {vdd} 372.1n 0)
Vs1_a ss1a 0 PWL(0 {vdd} 330n {vdd} 330.1n 0 350n 0 350.1n {vdd} 370n {vdd} 370.1n 0)
Xha sha holda vdrv 0 tb_driver
Xs0a ss0a hsel0a vdrv 0 tb_driver
Xs1a ss1a hsel1a vdrv 0 tb_driver
Xa v0 v0b holda vlo vmid vhi hsel0a hsel1a iba vc vdd 0 tia

* Hold switching into 10 pF
Vddb vddb 0 {vdd}
Iibb vddb ibb 10u
Vh_b shb 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 500n 0 500.1n {vdd})
Vs0_b ss0b 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 260n 0 260.1n {vdd})
Vs1_b ss1b 0 PWL(0 {vdd} 140n {vdd} 140.1n 0 380n 0 380.1n {vdd})
Xhb shb holdb vdrv 0 tb_driver
Xs0b ss0b hsel0b vdrv 0 tb_driver
Xs1b ss1b hsel1b vdrv 0 tb_driver
Xb cm cm holdb vlo vmid vhi hsel0b hsel1b ibb vcb vddb 0 tia
Cload vcb 0 10p
.ic v(vcb)={mid}

* Transconductance and output resistance over the detector's output common mode
.subckt tb_common_mode vdd vlo vmid vhi iout vss cm=0.35
Vcm cm vss {cm}
Vdiff dp cm PWL(0 0 20n 0 21n 10m 40n 10m 41n -10m 60n -10m 61n 0)
Ep v0s cm dp cm 0.5
En v0bs cm dp cm -0.5
Rp v0s v0 11.5k
Rn v0bs v0b 11.5k
Iib vdd ib 10u
Xt v0 v0b vss vlo vmid vhi vss vss ib iout vdd vss tia
.ends
* vc of each copy is forced from the top, so its source carries the output current.
* The copies have their own supply to keep power_uw the first copy's.
Vddc vddc 0 {vdd}
Xcm30 vddc vlo vmid vhi io30 0 tb_common_mode cm=0.30
Vf30 io30 0 PWL(0 0.35 60n 0.35 61n 0.3 80n 0.3 81n 0.4 100n 0.4)
Xcm33 vddc vlo vmid vhi io33 0 tb_common_mode cm=0.33
Vf33 io33 0 PWL(0 0.35 60n 0.35 61n 0.3 80n 0.3 81n 0.4 100n 0.4)
Xcm36 vddc vlo vmid vhi io36 0 tb_common_mode cm=0.36
Vf36 io36 0 PWL(0 0.35 60n 0.35 61n 0.3 80n 0.3 81n 0.4 100n 0.4)
Xcm39 vddc vlo vmid vhi io39 0 tb_common_mode cm=0.39
Vf39 io39 0 PWL(0 0.35 60n 0.35 61n 0.3 80n 0.3 81n 0.4 100n 0.4)

* A 1 GOhm shunt on every node, a tighter truncation tolerance and a 10 ps step limit let
* the operating point and the enable edges converge at every corner run.
.option rshunt=1e9 trtol=1
.tran 10p 560n 0 10p

* Figures with vc forced
.meas tran power_uw avg par('-1e6*vdd*i(Vdd)') from=20n to=30n
.meas tran i_p10_ua avg par('1e6*i(Vforce)') from=40n to=50n
.meas tran i_m10_ua avg par('1e6*i(Vforce)') from=60n to=70n
.meas tran gm_us param='(i_p10_ua-i_m10_ua)/0.02'
.meas tran i_v20_ua avg par('1e6*i(Vforce)') from=80n to=90n
.meas tran i_v25_ua avg par('1e6*i(Vforce)') from=100n to=110n
.meas tran i_v30_ua avg par('1e6*i(Vforce)') from=120n to=130n
.meas tran i_v40_ua avg par('1e6*i(Vforce)') from=140n to=150n
.meas tran i_v45_ua avg par('1e6*i(Vforce)') from=160n to=170n
.meas tran i_v50_ua avg par('1e6*i(Vforce)') from=180n to=190n
.meas tran rout_kohm param='-100/(i_v40_ua-i_v30_ua)'
.meas tran rout_lo_kohm param='-50/(i_v25_ua-i_v20_ua)'
.meas tran rout_hi_kohm param='-50/(i_v50_ua-i_v45_ua)'
.meas tran offset_na param='1000*(i_v30_ua+i_v40_ua)/2'
.meas tran iout_max_v15_ua avg par('1e6*i(Vforce)') from=200n to=210n
.meas tran iout_max_v55_ua avg par('1e6*i(Vforce)') from=220n to=230n
.meas tran iout_min_v15_ua avg par('1e6*i(Vforce)') from=240n to=250n
.meas tran iout_min_v55_ua avg par('1e6*i(Vforce)') from=260n to=270n
.meas tran iout_max_ua avg par('1e6*i(Vforce)') from=280n to=290n
.meas tran iout_min_ua avg par('1e6*i(Vforce)') from=300n to=310n
.meas tran i_sw_lo_ua avg par('1e6*i(Vforce)') from=320n to=330n
.meas tran i_sw_hi_ua avg par('1e6*i(Vforce)') from=340n to=350n
.meas tran i_sw_mid_ua avg par('1e6*i(Vforce)') from=360n to=370n
.meas tran rsw_lo_ohm param='-1e4/i_sw_lo_ua'
.meas tran rsw_hi_ohm param='1e4/i_sw_hi_ua'
.meas tran rsw_mid_ohm param='1e4/i_sw_mid_ua'

* Hold settling into 10 pF, to within 1 mV
.meas tran vc_lo_v find v(vcb) at=140n
.meas tran vc_mid_v find v(vcb) at=260n
.meas tran vc_hi_v find v(vcb) at=380n
.meas tran vc_mid00_v find v(vcb) at=500n
.meas tran t_lo when v(vcb)='lo+0.001' fall=1
.meas tran settle_lo_ns param='(t_lo-20n)*1e9'
.meas tran t_mid when v(vcb)='mid-0.001' rise=1 td=140n
.meas tran settle_mid_ns param='(t_mid-140n)*1e9'
.meas tran t_hi when v(vcb)='hi-0.001' rise=1 td=260n
.meas tran settle_hi_ns param='(t_hi-260n)*1e9'
.meas tran t_mid00 when v(vcb)='mid+0.001' fall=1 td=380n
.meas tran settle_mid00_ns param='(t_mid00-380n)*1e9'
.meas tran vc_release_v find v(vcb) at=550n

* Common-mode sweep, 0.30 to 0.39 V
.meas tran cm30_p10_ua avg par('1e6*i(Vf30)') from=30n to=40n
.meas tran cm30_m10_ua avg par('1e6*i(Vf30)') from=50n to=60n
.meas tran gm_cm30_us param='(cm30_p10_ua-cm30_m10_ua)/0.02'
.meas tran cm30_v30_ua avg par('1e6*i(Vf30)') from=70n to=80n
.meas tran cm30_v40_ua avg par('1e6*i(Vf30)') from=90n to=100n
.meas tran rout_cm30_kohm param='-100/(cm30_v40_ua-cm30_v30_ua)'
.meas tran cm33_p10_ua avg par('1e6*i(Vf33)') from=30n to=40n
.meas tran cm33_m10_ua avg par('1e6*i(Vf33)') from=50n to=60n
.meas tran gm_cm33_us param='(cm33_p10_ua-cm33_m10_ua)/0.02'
.meas tran cm33_v30_ua avg par('1e6*i(Vf33)') from=70n to=80n
.meas tran cm33_v40_ua avg par('1e6*i(Vf33)') from=90n to=100n
.meas tran rout_cm33_kohm param='-100/(cm33_v40_ua-cm33_v30_ua)'
.meas tran cm36_p10_ua avg par('1e6*i(Vf36)') from=30n to=40n
.meas tran cm36_m10_ua avg par('1e6*i(Vf36)') from=50n to=60n
.meas tran gm_cm36_us param='(cm36_p10_ua-cm36_m10_ua)/0.02'
.meas tran cm36_v30_ua avg par('1e6*i(Vf36)') from=70n to=80n
.meas tran cm36_v40_ua avg par('1e6*i(Vf36)') from=90n to=100n
.meas tran rout_cm36_kohm param='-100/(cm36_v40_ua-cm36_v30_ua)'
.meas tran cm39_p10_ua avg par('1e6*i(Vf39)') from=30n to=40n
.meas tran cm39_m10_ua avg par('1e6*i(Vf39)') from=50n to=60n
.meas tran gm_cm39_us param='(cm39_p10_ua-cm39_m10_ua)/0.02'
.meas tran cm39_v30_ua avg par('1e6*i(Vf39)') from=70n to=80n
.meas tran cm39_v40_ua avg par('1e6*i(Vf39)') from=90n to=100n
.meas tran rout_cm39_kohm param='-100/(cm39_v40_ua-cm39_v30_ua)'
