Bias testbench
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* Enable from a 100 Ohm source, rising at 20 ns
Ven sen 0 PWL(0 0 20n 0 20.1n {vdd})
Ren sen en 100
Xb en ibn ibp ibt ibf ibe ibr vlo vmid vhi vdd 0 bias

* Receiving diodes, each behind a current probe
Vm_ibn ibn ibn_d 0
Nd_ibn ibn_d ibn_d 0 0 nmos_lvt l=40n nfin=8
Vm_ibf ibf ibf_d 0
Nd_ibf ibf_d ibf_d 0 0 nmos_lvt l=40n nfin=4
Vm_ibe ibe ibe_d 0
Nd_ibe ibe_d ibe_d 0 0 nmos_lvt l=40n nfin=4
Vm_ibp ibp_d ibp 0
Nd_ibp ibp_d ibp_d vload vload pmos_lvt l=40n nfin=4

* Ring share into a mirror diode like the ring's
Vm_ibr ibr_d ibr 0
Nd_ibr ibr_d ibr_d vload vload pmos_slvt l=40n nfin=80

* Transconductor on ib_tia, its inputs at the detector's common mode
Vm_ibt ibt ibt_d 0
Vcm cm 0 {vdd/2}
Vdiff dp cm PWL(0 0 420n 0 421n 10m 470n 10m 471n -10m 520n -10m)
Epos v0 cm dp cm 0.5
Eneg v0b cm dp cm -0.5
Vvc vc 0 {vdd/2}
Xt v0 v0b 0 vlo vmid vhi 0 0 ibt_d vc vload 0 tia

* A 1 GOhm shunt on every node, a tighter truncation tolerance and a 10 ps step limit let
* the operating point and the enable edges converge at every corner run.
.option rshunt=1e9 trtol=1
.tran 10p 520n 0 10p

* Off state and start-up
.meas tran ioff_na avg par('-1e9*i(Vdd)') from=10n to=19n
.meas tran t_start when i(Vm_ibf)=5e-6 rise=1
.meas tran startup_ns param='(t_start-20n)*1e9'

* Currents and levels after settling
.meas tran ibn_ua avg par('1e6*i(Vm_ibn)') from=380n to=420n
.meas tran ibp_ua avg par('1e6*i(Vm_ibp)') from=380n to=420n
.meas tran ib_tia_ua avg par('1e6*i(Vm_ibt)') from=380n to=420n
.meas tran ib_fd_ua avg par('1e6*i(Vm_ibf)') from=380n to=420n
.meas tran ib_ed_ua avg par('1e6*i(Vm_ibe)') from=380n to=420n
.meas tran vlo_v avg v(vlo) from=380n to=420n
.meas tran vmid_v avg v(vmid) from=380n to=420n
.meas tran vhi_v avg v(vhi) from=380n to=420n
.meas tran power_uw avg par('-1e6*vdd*i(Vdd)') from=380n to=420n

* Ring share and its settling
* The share is unfiltered now, so its error to the settled value at fixed times after en shows the
* settling of the core alone.
.meas tran ibr_ua avg par('1e6*i(Vm_ibr)') from=380n to=420n
.meas tran ibr_drain_v avg v(ibr) from=380n to=420n
.meas tran ibr_at50n find par('1e6*i(Vm_ibr)') at=70n
.meas tran ibr_at100n find par('1e6*i(Vm_ibr)') at=120n
.meas tran ibr_at200n find par('1e6*i(Vm_ibr)') at=220n
.meas tran ibr_at300n find par('1e6*i(Vm_ibr)') at=320n
.meas tran ibr_err50n_pct param='100*(ibr_at50n/ibr_ua-1)'
.meas tran ibr_err100n_pct param='100*(ibr_at100n/ibr_ua-1)'
.meas tran ibr_err200n_pct param='100*(ibr_at200n/ibr_ua-1)'
.meas tran ibr_err300n_pct param='100*(ibr_at300n/ibr_ua-1)'

* Transconductance on the bias current, and gm times R1 of the filter
.meas tran it_p10_ua avg par('1e6*i(Vvc)') from=450n to=470n
.meas tran it_m10_ua avg par('1e6*i(Vvc)') from=500n to=520n
.meas tran gm_us param='(it_p10_ua-it_m10_ua)/0.02'
.meas tran gm_r param='gm_us*1e-6*5.02e3*rfac'
