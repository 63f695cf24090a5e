* KASRO closed loop
.subckt kasro ref en hold hsel0 hsel1 nsel0 nsel1 band0 band1 band2 band3 band4
+ trim0 trim1 trim2 trim3 fd_en ed_en dac0 dac1 dac2 dac3 q_clk
+ ckp ckn clk divi beat qout vdd vss

* reference and detector
Xrefiq ref en refi refib refq refqb clk vdd vss refiq
Xrcpd refi refib refq refqb divi divib divq divqb trim0 trim1 trim2 trim3 ibn ibp v0 v0b vdd vss rcpd
Xtia v0 v0b hold vlo vmid vhi hsel0 hsel1 ib_tia vc vdd vss tia
Xlpf vc vt vss lpf

* oscillator, centring path and output
Xring vt vtr en hold ibr band0 band1 band2 band3 band4 ck vdd vss ring
Xtrack vt vmid hold en vtr vdd vss track
Xoutbuf ck ckp ckn vdd vss outbuf

* feedback divider
Xtspc ck en ck2 vdd vss div_tspc2
Xdiv678 ck2 nsel0 nsel1 ck8 vdd vss div_678
Xms2 ck8 di dq vdd vss div_ms2
Xretimer ck ck2 di dq divi divib divq divqb vdd vss retimer

* acquisition, bias and calibration
Xfd refi divi divq fd_en ib_fd vc beat vdd vss fd
Xbias en ibn ibp ib_tia ib_fd ib_ed ibr vlo vmid vhi vdd vss bias
Xenvdet vc divi divq ed_en ib_ed ved vdd vss envdet
Xquant ved dac0 dac1 dac2 dac3 q_clk ed_en qout vdd vss quant

* wire load on every net between blocks
Cw_refi refi vss {cw}
Cw_refib refib vss {cw}
Cw_refq refq vss {cw}
Cw_refqb refqb vss {cw}
Cw_divib divib vss {cw}
Cw_divq divq vss {cw}
Cw_divqb divqb vss {cw}
Cw_ibn ibn vss {cw}
Cw_ibp ibp vss {cw}
Cw_v0 v0 vss {cw}
Cw_v0b v0b vss {cw}
Cw_vlo vlo vss {cw}
Cw_vmid vmid vss {cw}
Cw_vhi vhi vss {cw}
Cw_ib_tia ib_tia vss {cw}
Cw_vc vc vss {cw}
Cw_vt vt vss {cw}
Cw_vtr vtr vss {cw}
Cw_ibr ibr vss {cw}
Cw_ck ck vss {cw}
Cw_ck2 ck2 vss {cw}
Cw_ck8 ck8 vss {cw}
Cw_di di vss {cw}
Cw_dq dq vss {cw}
Cw_ib_fd ib_fd vss {cw}
Cw_ib_ed ib_ed vss {cw}
Cw_ved ved vss {cw}
.ends
