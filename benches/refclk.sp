Reference clock from reset, en low
* supply and reference, the smallest sine allowed
Vdd vdd 0 {vdd}
Vsrc sine 0 sin(0 0.1 250meg)
Rsrc sine ref 50

* en held low by the logic after reset
Ven en_drive 0 0
Ren en_drive en 1k

Xref ref en refi refib refq refqb clk vdd 0 refiq

* loads: detector switches, frequency detector, logic
Crefi refi 0 3f
Crefib refib 0 2f
Crefq refq 0 2f
Crefqb refqb 0 2f
Cclk clk 0 3f

.tran 2p 48n 0 2p

* eight clock periods after the input coupling has settled
.meas tran clk_first when v(clk)={vdd/2} rise=4
.meas tran clk_last when v(clk)={vdd/2} rise=12
.meas tran clk_fall when v(clk)={vdd/2} fall=11
.meas tran clk_en_low_mhz param='8e-6/(clk_last-clk_first)'
.meas tran clk_en_low_duty_pct param='100*(1-(clk_last-clk_fall)/((clk_last-clk_first)/8))'
.meas tran refi_en_low_max_v max v(refi) from=16n to=48n
.meas tran refi_en_low_mv param='1000*refi_en_low_max_v'
