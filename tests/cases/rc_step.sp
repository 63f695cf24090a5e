RC step
Vin in 0 PWL(0 0 10p {vdd})
R1 in out {1k*rfac}
C1 out 0 {10f*cfac}
.tran 1p 200p
.meas tran out_final_v find v(out) at=190p
