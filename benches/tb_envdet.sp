* Envelope detector testbench
.include header.spice
.include cells.spice

* supplies
Vdd vdd 0 {vdd}
Vbias vbias 0 {vdd}

* bias current stand-in
Iref pd 0 10u
Npd pd pd vbias vbias pmos_lvt l=40n nfin=4
Npo ib pd vbias vbias pmos_lvt l=40n nfin=4

* enable through 1 kohm, dropped for the last 200 ns
Ven ens 0 pwl(0 0 5n 0 5.02n {vdd} 900n {vdd} 900.02n 0)
Ren ens en 1k
Cen en 0 2f

* filter node
* The 500 MHz ripple starts at 300 ns and steps up every 100 ns to 1, 2, 5, 10
* and 20 mV. Each source starts on a whole cycle, so the steps add in phase.
V0 r0 0 0.35
V1 r1 r0 sin(0 1m 500meg 300n)
V2 r2 r1 sin(0 1m 500meg 400n)
V3 r3 r2 sin(0 3m 500meg 500n)
V4 r4 r3 sin(0 5m 500meg 600n)
V5 r5 r4 sin(0 10m 500meg 700n)
Rvc r5 vc 200
Cvc vc 0 100f

Xed vc en ib ved vdd 0 envdet

* quantizer input load
Cq ved 0 2f

.tran 20p 1100n 0 20p

* ved near the end of each level
.meas tran ved_0mv_v avg v(ved) from=280n to=300n
.meas tran ved_1mv_v avg v(ved) from=380n to=400n
.meas tran ved_2mv_v avg v(ved) from=480n to=500n
.meas tran ved_5mv_v avg v(ved) from=580n to=600n
.meas tran ved_10mv_v avg v(ved) from=680n to=700n
.meas tran ved_20mv_v avg v(ved) from=780n to=800n
.meas tran ved_20mv_late_v avg v(ved) from=880n to=900n
.meas tran ved_ripple_max max v(ved) from=880n to=900n
.meas tran ved_ripple_min min v(ved) from=880n to=900n
.meas tran ved_ripple_mv param='(ved_ripple_max-ved_ripple_min)*1000'

* ripple seen at vc
.meas tran vc_max max v(vc) from=880n to=900n
.meas tran vc_min min v(vc) from=880n to=900n
.meas tran vc_ripple_mv param='(vc_max-vc_min)*500'

* power on and off
* Vbias carries the reference and its copy, so half of it is the bias leg.
.meas tran i_on avg i(Vdd) from=800n to=900n
.meas tran i_bias_on avg i(Vbias) from=800n to=900n
.meas tran power_uw param='-(i_on+i_bias_on/2)*vdd*1e6'
.meas tran i_off avg i(Vdd) from=1080n to=1100n
.meas tran off_current_na param='-i_off*1e9'
.end
