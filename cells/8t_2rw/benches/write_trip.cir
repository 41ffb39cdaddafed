* Flenbit bench: write trip (tt_1.2V_27C)
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
VDD vdd 0 1.2
VWL wlsw 0 0
XWWLA0_PU1 WWLA0_q WWLA0_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XWWLA0_PD1 WWLA0_q WWLA0_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XWWLA0_PU2 WWLA0_qb WWLA0_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XWWLA0_PD2 WWLA0_qb WWLA0_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XWWLA0_AX1A 0 wlsw WWLA0_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XWWLA0_AX2A vdd wlsw WWLA0_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XWWLA0_AX1B vdd 0 WWLA0_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XWWLA0_AX2B vdd 0 WWLA0_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XWWLA1_PU1 WWLA1_q WWLA1_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XWWLA1_PD1 WWLA1_q WWLA1_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XWWLA1_PU2 WWLA1_qb WWLA1_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XWWLA1_PD2 WWLA1_qb WWLA1_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XWWLA1_AX1A vdd wlsw WWLA1_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XWWLA1_AX2A 0 wlsw WWLA1_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XWWLA1_AX1B vdd 0 WWLA1_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XWWLA1_AX2B vdd 0 WWLA1_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XWWLB0_PU1 WWLB0_q WWLB0_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XWWLB0_PD1 WWLB0_q WWLB0_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XWWLB0_PU2 WWLB0_qb WWLB0_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XWWLB0_PD2 WWLB0_qb WWLB0_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XWWLB0_AX1A vdd 0 WWLB0_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XWWLB0_AX2A vdd 0 WWLB0_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XWWLB0_AX1B 0 wlsw WWLB0_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XWWLB0_AX2B vdd wlsw WWLB0_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XWWLB1_PU1 WWLB1_q WWLB1_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XWWLB1_PD1 WWLB1_q WWLB1_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XWWLB1_PU2 WWLB1_qb WWLB1_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XWWLB1_PD2 WWLB1_qb WWLB1_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
XWWLB1_AX1A vdd 0 WWLB1_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XWWLB1_AX2A vdd 0 WWLB1_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XWWLB1_AX1B vdd wlsw WWLB1_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
XWWLB1_AX2B 0 wlsw WWLB1_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
.nodeset v(WWLA0_q)=1.2 v(WWLA0_qb)=0 v(WWLA1_q)=0 v(WWLA1_qb)=1.2 v(WWLB0_q)=1.2 v(WWLB0_qb)=0 v(WWLB1_q)=0 v(WWLB1_qb)=1.2
.control
dc VWL 0 1.2 0.003
wrdata wt.dat v(WWLA0_q) v(WWLA1_qb) v(WWLB0_q) v(WWLB1_qb)
echo FIG done = 1
.endc
.end
