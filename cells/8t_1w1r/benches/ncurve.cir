* Flenbit bench: N-curve (tt_1.2V_27C)
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
VDD vdd 0 1.2
VN nq 0 0
XN_PU1 nq N_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XN_PD1 nq N_qb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XN_PU2 N_qb nq vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XN_PD2 N_qb nq 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XN_AX1 vdd vdd nq 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
XN_AX2 vdd vdd N_qb 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
XN_RD N_rn N_qb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XN_RA vdd vdd N_rn 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
.control
dc VN 0 1.2 0.003
let iin = -i(VN)
wrdata nc.dat iin
echo FIG done = 1
.endc
.end
