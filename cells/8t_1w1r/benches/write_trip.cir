* Flenbit bench: write trip (tt_1.2V_27C)
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
VDD vdd 0 1.2
VWL wlsw 0 0
XWWWL0_PU1 WWWL0_q WWWL0_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XWWWL0_PD1 WWWL0_q WWWL0_qb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XWWWL0_PU2 WWWL0_qb WWWL0_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XWWWL0_PD2 WWWL0_qb WWWL0_q 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XWWWL0_AX1 0 wlsw WWWL0_q 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
XWWWL0_AX2 vdd wlsw WWWL0_qb 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
XWWWL0_RD WWWL0_rn WWWL0_qb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XWWWL0_RA vdd 0 WWWL0_rn 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XWWWL1_PU1 WWWL1_q WWWL1_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XWWWL1_PD1 WWWL1_q WWWL1_qb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XWWWL1_PU2 WWWL1_qb WWWL1_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XWWWL1_PD2 WWWL1_qb WWWL1_q 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XWWWL1_AX1 vdd wlsw WWWL1_q 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
XWWWL1_AX2 0 wlsw WWWL1_qb 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
XWWWL1_RD WWWL1_rn WWWL1_qb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XWWWL1_RA vdd 0 WWWL1_rn 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
.nodeset v(WWWL0_q)=1.2 v(WWWL0_qb)=0 v(WWWL1_q)=0 v(WWWL1_qb)=1.2
.control
dc VWL 0 1.2 0.003
wrdata wt.dat v(WWWL0_q) v(WWWL1_qb)
echo FIG done = 1
.endc
.end
