* Behavioural detector path, bias and calibration blocks
* Same ports as the transistor blocks, for loop runs that swap one block at a time

.param behav_kpd=0.18 behav_gm=190u behav_rout=1meg behav_pd_pole=200meg behav_fd_ua=30u

* logic level to +1 or -1, with a soft edge for the solver
.func sgn_logic(x) {tanh(12*(x/vdd - 0.5))}

.subckt refiq_behav ref en refi refib refq refqb clk vdd vss
* I squares the sine, Q squares its negated derivative, which lags by exactly 90 degrees
Bi refi vss V=vdd/2*(1+tanh(40*(v(ref)-vdd/2)))*v(en)/vdd
Bib refib vss V=vdd*v(en)/vdd - v(refi)
Bq refq vss V=vdd/2*(1+tanh(-40*ddt(v(ref))/(2*3.14159265*250meg)))*v(en)/vdd
Bqb refqb vss V=vdd*v(en)/vdd - v(refq)
Bclk clk vss V=vdd/2*(1+tanh(40*(v(ref)-vdd/2)))
.ends

.subckt rcpd_behav refi refib refq refqb divi divib divq divqb trim0 trim1 trim2 trim3 ibn ibp v0 v0b vdd vss
* primary refi x divq, complementary -(refq x divi) scaled by the trim
Bmix0 vss v0 I=behav_kpd*3.14159265/8k*(sgn_logic(v(refi))*sgn_logic(v(divq)) - (0.8+0.1*(v(trim0)+v(trim1)+v(trim2)+v(trim3))/vdd)*sgn_logic(v(refq))*sgn_logic(v(divi)))
Bmix1 vss v0b I=-behav_kpd*3.14159265/8k*(sgn_logic(v(refi))*sgn_logic(v(divq)) - (0.8+0.1*(v(trim0)+v(trim1)+v(trim2)+v(trim3))/vdd)*sgn_logic(v(refq))*sgn_logic(v(divi)))
R0 v0 cm 1k
R1 v0b cm 1k
Vcm cm vss 0.35
C0 v0 vss {1/(2*3.14159265*behav_pd_pole*1k)}
C1 v0b vss {1/(2*3.14159265*behav_pd_pole*1k)}
.ends

.subckt tia_behav v0 v0b hold vlo vmid vhi hsel0 hsel1 ib vc vdd vss
* transconductor when hold is low, a 1 kOhm switch to the chosen level when high
Bgm vss vc I=(1 - v(hold)/vdd)*behav_gm*(v(v0) - v(v0b))
Bsw vc vss I=(v(hold)/vdd)*(v(vc) - v(vmid))/1k
Rout vc vss {behav_rout}
.ends

.subckt bias_behav en ibn ibp ib_tia ib_fd ib_ed vlo vmid vhi vdd vss
Elo vlo vss vdd vss {0.2/0.7}
Emid vmid vss vdd vss 0.5
Ehi vhi vss vdd vss {0.5/0.7}
Rn ibn vss 1meg
Rp ibp vss 1meg
Rt ib_tia vss 1meg
Rf ib_fd vss 1meg
Re ib_ed vss 1meg
.ends

.subckt fd_behav refi divi divq en ib vc beat vdd vss
* quiet at and near lock
Rbeat beat divq 1k
.ends

.subckt envdet_behav vc divi divq en ib ved vdd vss
Rved ved vss 1meg
.ends

.subckt quant_behav ved dac0 dac1 dac2 dac3 clk en qout vdd vss
Rq qout vss 1meg
.ends

.subckt outbuf_behav ck ckp ckn vdd vss
Bp ckp vss V=v(ck)
Bn ckn vss V=vdd - v(ck)
.ends
