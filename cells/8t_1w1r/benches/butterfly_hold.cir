* Flenbit bench: butterfly (tt_1.2V_27C)
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
VDD vdd 0 1.2
VIN in 0 0
XA_PU1 in oa vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XA_PD1 in oa 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XA_PU2 oa in vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XA_PD2 oa in 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XA_AX1 vdd 0 in 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
XA_AX2 vdd 0 oa 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
XA_RD A_rn oa 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XA_RA vdd 0 A_rn 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XB_PU1 ob in vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XB_PD1 ob in 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XB_PU2 in ob vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XB_PD2 in ob 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XB_AX1 vdd 0 ob 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
XB_AX2 vdd 0 in 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
XB_RD B_rn in 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XB_RA vdd 0 B_rn 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
.control
dc VIN 0 1.2 0.003
wrdata bfly.dat v(oa) v(ob)
echo FIG done = 1
.endc
.end
