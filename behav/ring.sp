* Behavioural banded ring

* Per-band fit of the transistor ring, frequency in GHz against vt - 0.35 V.
* The values below are the tt fit, written by the ring bench (write_behav_params in
* kasro/benches/ring.py) from its tt run. Include a corner's own fit after this file, because the
* last .param wins: the ring bench writes every band's as ring_behav_params.sp, and the loop
* bench fits the band it runs in.
.param ring_k0_b0=9.59925 ring_k1_b0=2.59405 ring_k2_b0=0.0798243 ring_k3_b0=-7.85854
.param ring_k0_b1=9.29872 ring_k1_b1=2.52169 ring_k2_b1=0.0787362 ring_k3_b1=-7.59155
.param ring_k0_b2=9.00908 ring_k1_b2=2.45132 ring_k2_b2=0.107619 ring_k3_b2=-7.37607
.param ring_k0_b3=8.74342 ring_k1_b3=2.39237 ring_k2_b3=0.101213 ring_k3_b3=-7.37418
.param ring_k0_b4=8.48023 ring_k1_b4=2.32542 ring_k2_b4=0.0802104 ring_k3_b4=-7.02816
.param ring_k0_b5=8.24295 ring_k1_b5=2.2615 ring_k2_b5=0.0937411 ring_k3_b5=-6.7609
.param ring_k0_b6=8.01341 ring_k1_b6=2.20391 ring_k2_b6=0.0850419 ring_k3_b6=-6.58774
.param ring_k0_b7=7.80017 ring_k1_b7=2.15147 ring_k2_b7=0.0833159 ring_k3_b7=-6.4233
.param ring_k0_b8=7.58311 ring_k1_b8=2.10099 ring_k2_b8=0.118437 ring_k3_b8=-6.43092
.param ring_k0_b9=7.39205 ring_k1_b9=2.04888 ring_k2_b9=0.102056 ring_k3_b9=-6.18951
.param ring_k0_b10=7.20617 ring_k1_b10=2.00026 ring_k2_b10=0.0808284 ring_k3_b10=-6.00052
.param ring_k0_b11=7.03237 ring_k1_b11=1.95943 ring_k2_b11=0.0982934 ring_k3_b11=-6.02288
.param ring_k0_b12=6.85892 ring_k1_b12=1.90878 ring_k2_b12=0.098571 ring_k3_b12=-5.65203
.param ring_k0_b13=6.70134 ring_k1_b13=1.86951 ring_k2_b13=0.109632 ring_k3_b13=-5.61887
.param ring_k0_b14=6.54708 ring_k1_b14=1.83142 ring_k2_b14=0.109597 ring_k3_b14=-5.59239
.param ring_k0_b15=6.40323 ring_k1_b15=1.78863 ring_k2_b15=0.0996651 ring_k3_b15=-5.26059
.param ring_k0_b16=6.25189 ring_k1_b16=1.75023 ring_k2_b16=0.103587 ring_k3_b16=-5.21575
.param ring_k0_b17=6.12053 ring_k1_b17=1.71632 ring_k2_b17=0.095208 ring_k3_b17=-5.17474
.param ring_k0_b18=5.99102 ring_k1_b18=1.68051 ring_k2_b18=0.115208 ring_k3_b18=-5.01327
.param ring_k0_b19=5.87008 ring_k1_b19=1.64937 ring_k2_b19=0.104306 ring_k3_b19=-4.96701
.param ring_k0_b20=5.74794 ring_k1_b20=1.61472 ring_k2_b20=0.119559 ring_k3_b20=-4.77304
.param ring_k0_b21=5.63661 ring_k1_b21=1.58565 ring_k2_b21=0.101642 ring_k3_b21=-4.75518
.param ring_k0_b22=5.52635 ring_k1_b22=1.55462 ring_k2_b22=0.112975 ring_k3_b22=-4.57581
.param ring_k0_b23=5.42313 ring_k1_b23=1.52726 ring_k2_b23=0.0961168 ring_k3_b23=-4.52919
.param ring_k0_b24=5.31613 ring_k1_b24=1.49692 ring_k2_b24=0.107867 ring_k3_b24=-4.37801
.param ring_k0_b25=5.22057 ring_k1_b25=1.47121 ring_k2_b25=0.0826842 ring_k3_b25=-4.31654
.param ring_k0_b26=5.12584 ring_k1_b26=1.44433 ring_k2_b26=0.0884002 ring_k3_b26=-4.17833
.param ring_k0_b27=5.03647 ring_k1_b27=1.42399 ring_k2_b27=0.105292 ring_k3_b27=-4.29863
.param ring_k0_b28=4.94619 ring_k1_b28=1.3971 ring_k2_b28=0.104476 ring_k3_b28=-4.13439
.param ring_k0_b29=4.86298 ring_k1_b29=1.37255 ring_k2_b29=0.105259 ring_k3_b29=-3.97158
.param ring_k0_b30=4.781 ring_k1_b30=1.34945 ring_k2_b30=0.069058 ring_k3_b30=-3.87994
.param ring_k0_b31=4.70289 ring_k1_b31=1.33023 ring_k2_b31=0.108824 ring_k3_b31=-3.92561

* trim gain in GHz per volt of vtr about vdd/2
.param ring_kvtr=0

.subckt ring_behav vt vtr en hold ibr band0 band1 band2 band3 band4 ck vdd vss

* load the trim input and the ring share
* The pair draws no current at vdd/2, and the 1 kOhm stands in for the mirror diode that the
* bias block's ibr sinks through.
Rvtr_up vdd vtr 2e12
Rvtr_down vtr vss 2e12
Rhold hold vss 2e12
Ribr vdd ibr 1k

* decode the band code
Bcode code vss V=0.5*(1+tanh(40*(v(band0)/vdd-0.5))) + (1+tanh(40*(v(band1)/vdd-0.5))) + 2*(1+tanh(40*(v(band2)/vdd-0.5))) + 4*(1+tanh(40*(v(band3)/vdd-0.5))) + 8*(1+tanh(40*(v(band4)/vdd-0.5)))

* frequency in GHz
Bband fband vss V=pwl(v(code), 0, ring_k0_b0, 1, ring_k0_b1, 2, ring_k0_b2, 3, ring_k0_b3, 4, ring_k0_b4, 5, ring_k0_b5, 6, ring_k0_b6, 7, ring_k0_b7, 8, ring_k0_b8, 9, ring_k0_b9, 10, ring_k0_b10, 11, ring_k0_b11, 12, ring_k0_b12, 13, ring_k0_b13, 14, ring_k0_b14, 15, ring_k0_b15, 16, ring_k0_b16, 17, ring_k0_b17, 18, ring_k0_b18, 19, ring_k0_b19, 20, ring_k0_b20, 21, ring_k0_b21, 22, ring_k0_b22, 23, ring_k0_b23, 24, ring_k0_b24, 25, ring_k0_b25, 26, ring_k0_b26, 27, ring_k0_b27, 28, ring_k0_b28, 29, ring_k0_b29, 30, ring_k0_b30, 31, ring_k0_b31) + (pwl(v(code), 0, ring_k1_b0, 1, ring_k1_b1, 2, ring_k1_b2, 3, ring_k1_b3, 4, ring_k1_b4, 5, ring_k1_b5, 6, ring_k1_b6, 7, ring_k1_b7, 8, ring_k1_b8, 9, ring_k1_b9, 10, ring_k1_b10, 11, ring_k1_b11, 12, ring_k1_b12, 13, ring_k1_b13, 14, ring_k1_b14, 15, ring_k1_b15, 16, ring_k1_b16, 17, ring_k1_b17, 18, ring_k1_b18, 19, ring_k1_b19, 20, ring_k1_b20, 21, ring_k1_b21, 22, ring_k1_b22, 23, ring_k1_b23, 24, ring_k1_b24, 25, ring_k1_b25, 26, ring_k1_b26, 27, ring_k1_b27, 28, ring_k1_b28, 29, ring_k1_b29, 30, ring_k1_b30, 31, ring_k1_b31))*(v(vt)-0.35) + (pwl(v(code), 0, ring_k2_b0, 1, ring_k2_b1, 2, ring_k2_b2, 3, ring_k2_b3, 4, ring_k2_b4, 5, ring_k2_b5, 6, ring_k2_b6, 7, ring_k2_b7, 8, ring_k2_b8, 9, ring_k2_b9, 10, ring_k2_b10, 11, ring_k2_b11, 12, ring_k2_b12, 13, ring_k2_b13, 14, ring_k2_b14, 15, ring_k2_b15, 16, ring_k2_b16, 17, ring_k2_b17, 18, ring_k2_b18, 19, ring_k2_b19, 20, ring_k2_b20, 21, ring_k2_b21, 22, ring_k2_b22, 23, ring_k2_b23, 24, ring_k2_b24, 25, ring_k2_b25, 26, ring_k2_b26, 27, ring_k2_b27, 28, ring_k2_b28, 29, ring_k2_b29, 30, ring_k2_b30, 31, ring_k2_b31))*(v(vt)-0.35)**2 + (pwl(v(code), 0, ring_k3_b0, 1, ring_k3_b1, 2, ring_k3_b2, 3, ring_k3_b3, 4, ring_k3_b4, 5, ring_k3_b5, 6, ring_k3_b6, 7, ring_k3_b7, 8, ring_k3_b8, 9, ring_k3_b9, 10, ring_k3_b10, 11, ring_k3_b11, 12, ring_k3_b12, 13, ring_k3_b13, 14, ring_k3_b14, 15, ring_k3_b15, 16, ring_k3_b16, 17, ring_k3_b17, 18, ring_k3_b18, 19, ring_k3_b19, 20, ring_k3_b20, 21, ring_k3_b21, 22, ring_k3_b22, 23, ring_k3_b23, 24, ring_k3_b24, 25, ring_k3_b25, 26, ring_k3_b26, 27, ring_k3_b27, 28, ring_k3_b28, 29, ring_k3_b29, 30, ring_k3_b30, 31, ring_k3_b31))*(v(vt)-0.35)**3
* The trim term has its own source, because ngspice 45 rejects the band expression's parse tree with it appended.
Bfreq freq vss V=v(fband) + ring_kvtr*(v(vtr)-vdd/2)

* integrate the phase in cycles
* The source is faded in over the first picosecond, so the operating point sees no current into the 1 F integrator.
Bphase vss phase I=1e9*v(freq)*min(time*1e12, 1)*0.5*(1+tanh(40*(v(en)/vdd-0.5)))
Cphase phase vss 1
Rphase phase vss 1e12

* shape the output
* The gain is set from the frequency for 15 ps 20-80 % edges and normalised so the output reaches both rails.
Bshape ckint vss V=0.5*(1+tanh(40*(v(en)/vdd-0.5)))*vdd*0.5*(1+tanh(1.30/(6.2832*v(freq)*1e9*15p)*sin(6.2832*v(phase)))/tanh(1.30/(6.2832*v(freq)*1e9*15p)))
Rout ckint ck 100

* mark each crossing of vdd/2
* The behavioural dividers see ck only at time points, so a crossing between two 5 ps steps
* reached them up to a step late. A kink at each crossing on a 10 fF node makes the solver
* place a time point there (1 fF stays under its charge tolerance and does not).
Bkink kink vss V=abs(v(ck)-vdd/2)
Ckink kink vss 10f
.ends ring_behav
