Bias testbench
.include header.spice
.include cells.spice

Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* Enable from a 100 Ohm source, rising at 20 ns
Ven sen 0 PWL(0 0 20n 0 20.1n {vdd})
Ren sen en 100
Xb en ibn ibp ibt ibf ibe vlo vmid vhi vdd 0 bias

* Receiving diodes, each behind a current probe
Vm_ibn ibn ibn_d 0
Nd_ibn ibn_d ibn_d 0 0 nmos_lvt l=40n nfin=8
Vm_ibf ibf ibf_d 0
Nd_ibf ibf_d ibf_d 0 0 nmos_lvt l=40n nfin=4
Vm_ibe ibe ibe_d 0
Nd_ibe ibe_d ibe_d 0 0 nmos_lvt l=40n nfin=4
Vm_ibp ibp_d ibp 0
Nd_ibp ibp_d ibp_d vload vload pmos_lvt l=40n nfin=4

* Transconductor on ib_tia, for gm against the resistor
Vm_ibt ibt ibt_d 0
Vcm cm 0 0.35
Vdiff dp cm PWL(0 0 400n 0 401n 10m 450n 10m 451n -10m 500n -10m)
Epos v0 cm dp cm 0.5
Eneg v0b cm dp cm -0.5
Vvc vc 0 0.35
Xt v0 v0b 0 vlo vmid vhi 0 0 ibt_d vc vload 0 tia

* A 1 GOhm shunt on every node, a tighter truncation tolerance and a 10 ps step limit let
* the operating point and the enable edges converge at every corner run.
.option rshunt=1e9 trtol=1
.tran 10p 500n 0 10p

* Off state and start-up
.meas tran ioff_na avg par('-1e9*i(Vdd)') from=10n to=19n
.meas tran t_start when i(Vm_ibf)=5e-6 rise=1
.meas tran startup_ns param='(t_start-20n)*1e9'
.meas tran ib_fd_120n_ua find par('1e6*i(Vm_ibf)') at=120n

* Currents and levels after settling
.meas tran ibn_ua avg par('1e6*i(Vm_ibn)') from=350n to=390n
.meas tran ibp_ua avg par('1e6*i(Vm_ibp)') from=350n to=390n
.meas tran ib_tia_ua avg par('1e6*i(Vm_ibt)') from=350n to=390n
.meas tran ib_fd_ua avg par('1e6*i(Vm_ibf)') from=350n to=390n
.meas tran ib_ed_ua avg par('1e6*i(Vm_ibe)') from=350n to=390n
.meas tran vlo_v avg v(vlo) from=350n to=390n
.meas tran vmid_v avg v(vmid) from=350n to=390n
.meas tran vhi_v avg v(vhi) from=350n to=390n
.meas tran power_uw avg par('-1e6*vdd*i(Vdd)') from=350n to=390n

* Transconductance on the bias current, and gm times a 10 kOhm resistor of the filter's kind
.meas tran it_p10_ua avg par('1e6*i(Vvc)') from=430n to=450n
.meas tran it_m10_ua avg par('1e6*i(Vvc)') from=480n to=500n
.meas tran gm_us param='(it_p10_ua-it_m10_ua)/0.02'
.meas tran gm_r10k param='gm_us*1e-6*1e4*rfac'
