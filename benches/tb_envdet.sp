* Envelope detector testbench
.include header.spice
.include cells.spice

* supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vbias vbias 0 {vdd}

* bias current stand-in
Iref pd 0 10u
Npd pd pd vbias vbias pmos_lvt l=40n nfin=4
Cpd pd 0 5f
Npo ib pd vbias vbias pmos_lvt l=40n nfin=4
Cib ib 0 1f

* enable through 1 kohm, dropped for the last 40 ns
Ven ens 0 pwl(0 {vdd} 440n {vdd} 440.02n 0)
Ren ens en 1k
Cen en 0 2f

* divider phases through inverters sized as the retimer's outputs
Bri ri 0 V={vdd/2}*(1 - tanh(60*sin(2*pi*250meg*time)))
Brq rq 0 V={vdd/2}*(1 + tanh(60*cos(2*pi*250meg*time)))
Nn_oi divi ri 0 0 nmos_lvt l=20n nfin=4
Np_oi divi ri vdrv vdrv pmos_lvt l=20n nfin=4
Nn_oq divq rq 0 0 nmos_lvt l=20n nfin=3
Np_oq divq rq vdrv vdrv pmos_lvt l=20n nfin=3
Cdivi divi 0 2f
Cdivq divq 0 1f

* filter node
* The ripple at twice the reference, at the phase of the trim's step in the
* spur bench's ripple run at tt, steps every 80 ns through 0.25, 0.5, 1 and
* 2 mV from 40 ns.
Bvc vcs 0 V=0.35 + 1m*cos(2*pi*500meg*time + 2.391)*(0.25*(time>40n) + 0.25*(time>120n) + 0.5*(time>200n) + (time>280n))*(time<360n)
Rvc vcs vc 200
Cvc vc 0 100f

Xed vc divi divq en ib ved vdd 0 envdet

* quantizer input load
Cq ved 0 2f

.tran 5p 480n 0 5p

* ved over the last 12 ns of each level
.meas tran ved_0mv_v avg v(ved) from=28n to=40n
.meas tran ved_0p25mv_v avg v(ved) from=108n to=120n
.meas tran ved_0p5mv_v avg v(ved) from=188n to=200n
.meas tran ved_1mv_v avg v(ved) from=268n to=280n
.meas tran ved_2mv_v avg v(ved) from=348n to=360n
.meas tran ved_back_v avg v(ved) from=428n to=440n

* power on and off
* Vbias carries the reference and its copy, so half of it is the bias leg.
.meas tran i_on avg i(Vdd) from=10n to=40n
.meas tran i_bias_on avg i(Vbias) from=10n to=40n
.meas tran power_uw param='-(i_on+i_bias_on/2)*vdd*1e6'
.meas tran i_off avg i(Vdd) from=460n to=480n
.meas tran off_current_na param='-i_off*1e9'
.end
