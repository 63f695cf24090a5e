* Behavioural banded ring

* Per-band fit of the transistor ring, frequency in GHz against vt - 0.35 V.
* The values below are the tt fit. Include a corner's own fit after this file, because the
* last .param wins: the ring bench writes every band's as ring_behav_params.sp, and the loop
* bench fits the band it runs in.
.param ring_k0_b0=10.1428 ring_k1_b0=2.16822 ring_k2_b0=-0.894302 ring_k3_b0=0.520761
.param ring_k0_b1=9.82951 ring_k1_b1=2.11105 ring_k2_b1=-0.871812 ring_k3_b1=0.463319
.param ring_k0_b2=9.52665 ring_k1_b2=2.05403 ring_k2_b2=-0.834523 ring_k3_b2=0.432758
.param ring_k0_b3=9.24844 ring_k1_b3=2.00042 ring_k2_b3=-0.807155 ring_k3_b3=0.439177
.param ring_k0_b4=8.97163 ring_k1_b4=1.94804 ring_k2_b4=-0.789154 ring_k3_b4=0.340622
.param ring_k0_b5=8.72318 ring_k1_b5=1.89876 ring_k2_b5=-0.762851 ring_k3_b5=0.339745
.param ring_k0_b6=8.48166 ring_k1_b6=1.85184 ring_k2_b6=-0.735807 ring_k3_b6=0.30849
.param ring_k0_b7=8.25835 ring_k1_b7=1.80728 ring_k2_b7=-0.711137 ring_k3_b7=0.280743
.param ring_k0_b8=8.02985 ring_k1_b8=1.76101 ring_k2_b8=-0.691852 ring_k3_b8=0.283662
.param ring_k0_b9=7.82884 ring_k1_b9=1.72013 ring_k2_b9=-0.678927 ring_k3_b9=0.278602
.param ring_k0_b10=7.6324 ring_k1_b10=1.67925 ring_k2_b10=-0.649439 ring_k3_b10=0.306007
.param ring_k0_b11=7.45003 ring_k1_b11=1.64117 ring_k2_b11=-0.636346 ring_k3_b11=0.312518
.param ring_k0_b12=7.26713 ring_k1_b12=1.60473 ring_k2_b12=-0.620782 ring_k3_b12=0.26624
.param ring_k0_b13=7.10119 ring_k1_b13=1.57076 ring_k2_b13=-0.606697 ring_k3_b13=0.242638
.param ring_k0_b14=6.93835 ring_k1_b14=1.53659 ring_k2_b14=-0.580658 ring_k3_b14=0.240071
.param ring_k0_b15=6.78665 ring_k1_b15=1.5047 ring_k2_b15=-0.569488 ring_k3_b15=0.235902
.param ring_k0_b16=6.62645 ring_k1_b16=1.47154 ring_k2_b16=-0.562779 ring_k3_b16=0.232631
.param ring_k0_b17=6.48757 ring_k1_b17=1.44181 ring_k2_b17=-0.54576 ring_k3_b17=0.243751
.param ring_k0_b18=6.35093 ring_k1_b18=1.41453 ring_k2_b18=-0.527431 ring_k3_b18=0.173281
.param ring_k0_b19=6.22317 ring_k1_b19=1.38795 ring_k2_b19=-0.520289 ring_k3_b19=0.139194
.param ring_k0_b20=6.09396 ring_k1_b20=1.35986 ring_k2_b20=-0.501342 ring_k3_b20=0.17383
.param ring_k0_b21=5.97606 ring_k1_b21=1.33538 ring_k2_b21=-0.496994 ring_k3_b21=0.127241
.param ring_k0_b22=5.85956 ring_k1_b22=1.31007 ring_k2_b22=-0.478911 ring_k3_b22=0.146287
.param ring_k0_b23=5.75029 ring_k1_b23=1.28743 ring_k2_b23=-0.474232 ring_k3_b23=0.107257
.param ring_k0_b24=5.6368 ring_k1_b24=1.26253 ring_k2_b24=-0.458801 ring_k3_b24=0.139079
.param ring_k0_b25=5.53565 ring_k1_b25=1.24071 ring_k2_b25=-0.467758 ring_k3_b25=0.131566
.param ring_k0_b26=5.43526 ring_k1_b26=1.21862 ring_k2_b26=-0.449664 ring_k3_b26=0.154828
.param ring_k0_b27=5.3408 ring_k1_b27=1.19815 ring_k2_b27=-0.437067 ring_k3_b27=0.1547
.param ring_k0_b28=5.24495 ring_k1_b28=1.17837 ring_k2_b28=-0.430166 ring_k3_b28=0.11731
.param ring_k0_b29=5.15679 ring_k1_b29=1.15913 ring_k2_b29=-0.41402 ring_k3_b29=0.116104
.param ring_k0_b30=5.06967 ring_k1_b30=1.14026 ring_k2_b30=-0.424645 ring_k3_b30=0.112671
.param ring_k0_b31=4.98716 ring_k1_b31=1.12218 ring_k2_b31=-0.406992 ring_k3_b31=0.114742

* trim gain in GHz per volt of vtr about vdd/2
.param ring_kvtr=0

.subckt ring_behav vt en band0 band1 band2 band3 band4 ck vdd vss

* park the trim input
* While vtr and ibr are not ports, these are internal nets: vtr floats to vdd/2 and ibr to vdd.
* Once they are ports (vt vtr en ibr band0 ... on the line above), the pair draws no current at
* vdd/2 and the 1 kOhm stands in for the mirror diode that the bias block's ibr sinks through.
Rvtr_up vdd vtr 2e12
Rvtr_down vtr vss 2e12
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
.ends ring_behav
