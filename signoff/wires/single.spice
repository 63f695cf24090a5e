* Wire load as the limits give it
.param cw=0.15e-15
