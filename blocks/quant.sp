* Ripple quantizer

.subckt quant ved dac0 dac1 dac2 dac3 clk en qout vdd vss

* gated strobe
* NAND of clk and en holds the comparator in reset while en is low
* 2 fins: drives the 4-fin tail and both resets
Npg1 clkb clk vdd vdd pmos_lvt l=20n nfin=2
Npg2 clkb en vdd vdd pmos_lvt l=20n nfin=2
Nng1 clkb clk ng vss nmos_lvt l=20n nfin=2
Nng2 ng en vss vss nmos_lvt l=20n nfin=2
Cw_clkb clkb vss {cw}
Cw_ng ng vss {cw}

* ladder bit drivers
* Two inverters a bit, so that a set bit pulls its leg up. The second inverter
* is widened on the upper bits, whose legs are 200 and 100 kohm.
Npa0 d0b dac0 vdd vdd pmos_lvt l=20n nfin=1
Nna0 d0b dac0 vss vss nmos_lvt l=20n nfin=1
Npb0 leg0 d0b vdd vdd pmos_lvt l=20n nfin=1
Nnb0 leg0 d0b vgl vss nmos_lvt l=20n nfin=1
Npa1 d1b dac1 vdd vdd pmos_lvt l=20n nfin=1
Nna1 d1b dac1 vss vss nmos_lvt l=20n nfin=1
Npb1 leg1 d1b vdd vdd pmos_lvt l=20n nfin=1
Nnb1 leg1 d1b vgl vss nmos_lvt l=20n nfin=1
Npa2 d2b dac2 vdd vdd pmos_lvt l=20n nfin=1
Nna2 d2b dac2 vss vss nmos_lvt l=20n nfin=1
Npb2 leg2 d2b vdd vdd pmos_lvt l=20n nfin=2
Nnb2 leg2 d2b vgl vss nmos_lvt l=20n nfin=2
Npa3 d3b dac3 vdd vdd pmos_lvt l=20n nfin=1
Nna3 d3b dac3 vss vss nmos_lvt l=20n nfin=1
Npb3 leg3 d3b vdd vdd pmos_lvt l=20n nfin=4
Nnb3 leg3 d3b vgl vss nmos_lvt l=20n nfin=4
Cw_d0b d0b vss {cw}
Cw_d1b d1b vss {cw}
Cw_d2b d2b vss {cw}
Cw_d3b d3b vss {cw}
Cw_leg0 leg0 vss {cw}
Cw_leg1 leg1 vss {cw}
Cw_leg2 leg2 vss {cw}
Cw_leg3 leg3 vss {cw}

* ladder
* Levels are vdd*(2 + code)/35, 40 to 340 mV in 20 mV steps at tt. Every leg
* returns through the 8-fin footer, so en low leaves no path to vss.
Nfoot vgl en vss vss nmos_lvt l=20n nfin=8
Cw_vgl vgl vss {cw}
R0 leg0 lvl {800k*rfac}
R1 leg1 lvl {400k*rfac}
R2 leg2 lvl {200k*rfac}
R3 leg3 lvl {100k*rfac}
Rtop vdd lvl {400k*rfac}
Rbot lvl vgl {44.44k*rfac}
* 20 fF with the 23 kohm ladder output: 0.5 ns time constant, and it absorbs the kickback
Clvl lvl vss {20f*cfac}
Cw_lvl lvl vss {cw}

* comparator
* PMOS-input StrongARM, because ved and the levels sit between 40 and 350 mV.
* 4-fin input pair: 11 mV offset sigma by the 15 mV/sqrt(nfin) rule, against a 20 mV step
Ntail s clkb vdd vdd pmos_lvt l=20n nfin=4
Nip xa ved s vdd pmos_lvt l=20n nfin=4
Nim xb lvl s vdd pmos_lvt l=20n nfin=4
Npx1 outa outb xa vdd pmos_lvt l=20n nfin=2
Npx2 outb outa xb vdd pmos_lvt l=20n nfin=2
Nnx1 outa outb vss vss nmos_lvt l=20n nfin=2
Nnx2 outb outa vss vss nmos_lvt l=20n nfin=2
Nra outa clkb vss vss nmos_lvt l=20n nfin=1
Nrb outb clkb vss vss nmos_lvt l=20n nfin=1
Cw_s s vss {cw}
Cw_xa xa vss {cw}
Cw_xb xb vss {cw}
Cw_outa outa vss {cw}
Cw_outb outb vss {cw}

* output latch
* 2-fin set and reset pull-downs overpower the 1-fin keeper, which holds qout
* while the comparator is in reset
Nsa qb outb vss vss nmos_lvt l=20n nfin=2
Nsb qout outa vss vss nmos_lvt l=20n nfin=2
Npk1 qout qb vdd vdd pmos_lvt l=20n nfin=1
Nnk1 qout qb vss vss nmos_lvt l=20n nfin=1
Npk2 qb qout vdd vdd pmos_lvt l=20n nfin=1
Nnk2 qb qout vss vss nmos_lvt l=20n nfin=1
Cw_qb qb vss {cw}

.ends quant
