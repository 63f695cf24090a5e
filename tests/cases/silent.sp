No figure
Vin in 0 {vdd}
R1 in 0 1k
.tran 1p 100p
