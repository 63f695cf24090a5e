* Quantizer testbench
.include header.spice
.include cells.spice

* supplies
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* strobe, 250 MHz through 1 kohm and 2 fF of routing
Vclk clks 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Rclk clks clk 1k
Cclk clk 0 2f

* enable, dropped after the last code
Ven ens 0 pwl(0 0 5n 0 5.02n {vdd} 1300n {vdd} 1300.02n 0)
Ren ens en 1k
Cen en 0 2f

* ladder code, one code a window, through 1 kohm with 20 ps edges
Vd0 d0s 0 pwl(0 0 100n 0 100.02n {vdd} 180n {vdd} 180.02n 0 260n 0 260.02n {vdd} 340n {vdd} 340.02n 0 420n 0 420.02n {vdd} 500n {vdd} 500.02n 0 580n 0 580.02n {vdd} 660n {vdd} 660.02n 0 740n 0 740.02n {vdd} 820n {vdd} 820.02n 0 900n 0 900.02n {vdd} 980n {vdd} 980.02n 0 1060n 0 1060.02n {vdd} 1140n {vdd} 1140.02n 0 1220n 0 1220.02n {vdd})
Rd0 d0s dac0 1k
Cd0 dac0 0 2f
Vd1 d1s 0 pwl(0 0 180n 0 180.02n {vdd} 340n {vdd} 340.02n 0 500n 0 500.02n {vdd} 660n {vdd} 660.02n 0 820n 0 820.02n {vdd} 980n {vdd} 980.02n 0 1140n 0 1140.02n {vdd})
Rd1 d1s dac1 1k
Cd1 dac1 0 2f
Vd2 d2s 0 pwl(0 0 340n 0 340.02n {vdd} 660n {vdd} 660.02n 0 980n 0 980.02n {vdd})
Rd2 d2s dac2 1k
Cd2 dac2 0 2f
Vd3 d3s 0 pwl(0 0 660n 0 660.02n {vdd})
Rd3 d3s dac3 1k
Cd3 dac3 0 2f

* detector output stand-in
* A 60 mV ramp crosses each level in 68 ns. The source resistance is cut from the
* detector's 100 kohm to 20 kohm so that ved settles within each window.
Vved veds 0 pwl(0 0 21n 0.0100 30n 0.0100 98n 0.0700 101n 0.0300 110n 0.0300 178n 0.0900 181n 0.0500 190n 0.0500 258n 0.1100 261n 0.0700 270n 0.0700 338n 0.1300 341n 0.0900 350n 0.0900 418n 0.1500 421n 0.1100 430n 0.1100 498n 0.1700 501n 0.1300 510n 0.1300 578n 0.1900 581n 0.1500 590n 0.1500 658n 0.2100 661n 0.1700 670n 0.1700 738n 0.2300 741n 0.1900 750n 0.1900 818n 0.2500 821n 0.2100 830n 0.2100 898n 0.2700 901n 0.2300 910n 0.2300 978n 0.2900 981n 0.2500 990n 0.2500 1058n 0.3100 1061n 0.2700 1070n 0.2700 1138n 0.3300 1141n 0.2900 1150n 0.2900 1218n 0.3500 1221n 0.3100 1230n 0.3100 1298n 0.3700)
Rved veds ved 20k
Cved ved 0 300f

Xq ved dac0 dac1 dac2 dac3 clk en qout vdd 0 quant

* logic input load
Cq qout 0 1f

.tran 1p 1400n 0 5p

* threshold per code
.meas tran th_code0_v find v(ved) when v(qout)='vdd/2' rise=1 td=32n
.meas tran th_code1_v find v(ved) when v(qout)='vdd/2' rise=1 td=112n
.meas tran th_code2_v find v(ved) when v(qout)='vdd/2' rise=1 td=192n
.meas tran th_code3_v find v(ved) when v(qout)='vdd/2' rise=1 td=272n
.meas tran th_code4_v find v(ved) when v(qout)='vdd/2' rise=1 td=352n
.meas tran th_code5_v find v(ved) when v(qout)='vdd/2' rise=1 td=432n
.meas tran th_code6_v find v(ved) when v(qout)='vdd/2' rise=1 td=512n
.meas tran th_code7_v find v(ved) when v(qout)='vdd/2' rise=1 td=592n
.meas tran th_code8_v find v(ved) when v(qout)='vdd/2' rise=1 td=672n
.meas tran th_code9_v find v(ved) when v(qout)='vdd/2' rise=1 td=752n
.meas tran th_code10_v find v(ved) when v(qout)='vdd/2' rise=1 td=832n
.meas tran th_code11_v find v(ved) when v(qout)='vdd/2' rise=1 td=912n
.meas tran th_code12_v find v(ved) when v(qout)='vdd/2' rise=1 td=992n
.meas tran th_code13_v find v(ved) when v(qout)='vdd/2' rise=1 td=1072n
.meas tran th_code14_v find v(ved) when v(qout)='vdd/2' rise=1 td=1152n
.meas tran th_code15_v find v(ved) when v(qout)='vdd/2' rise=1 td=1232n

* supply power while strobing, and after en drops
.meas tran i_on avg i(Vdd) from=20n to=1300n
.meas tran power_uw param='-i_on*vdd*1e6'
.meas tran i_off avg i(Vdd) from=1350n to=1400n
.meas tran off_current_na param='-i_off*1e9'
.end
