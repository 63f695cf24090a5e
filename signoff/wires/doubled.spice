* Doubled wire load on every local net
.param cw=0.3e-15
