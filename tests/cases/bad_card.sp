Unknown subcircuit
Vin in 0 {vdd}
Xmissing in out no_such_block
.tran 1p 100p
