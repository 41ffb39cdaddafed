* Flenbit bench: leakage (tt_1.2V_27C)
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
VDD vdd 0 1.2
VL0_VDD L0_vdd 0 1.2
VL0_VSS L0_vss 0 0
VL0_WWL L0_wwl 0 0
VL0_WBL L0_wbl 0 1.2
VL0_WBLB L0_wblb 0 1.2
VL0_RWL L0_rwl 0 0
VL0_RBL L0_rbl 0 1.2
XL0_PU1 L0_q L0_qb L0_vdd L0_vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XL0_PD1 L0_q L0_qb L0_vss L0_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XL0_PU2 L0_qb L0_q L0_vdd L0_vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XL0_PD2 L0_qb L0_q L0_vss L0_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XL0_AX1 L0_wbl L0_wwl L0_q L0_vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XL0_AX2 L0_wblb L0_wwl L0_qb L0_vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XL0_RD L0_rn L0_qb L0_vss L0_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XL0_RA L0_rbl L0_rwl L0_rn L0_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
VL1_VDD L1_vdd 0 1.2
VL1_VSS L1_vss 0 0
VL1_WWL L1_wwl 0 0
VL1_WBL L1_wbl 0 1.2
VL1_WBLB L1_wblb 0 1.2
VL1_RWL L1_rwl 0 0
VL1_RBL L1_rbl 0 1.2
XL1_PU1 L1_q L1_qb L1_vdd L1_vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XL1_PD1 L1_q L1_qb L1_vss L1_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XL1_PU2 L1_qb L1_q L1_vdd L1_vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XL1_PD2 L1_qb L1_q L1_vss L1_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XL1_AX1 L1_wbl L1_wwl L1_q L1_vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XL1_AX2 L1_wblb L1_wwl L1_qb L1_vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XL1_RD L1_rn L1_qb L1_vss L1_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XL1_RA L1_rbl L1_rwl L1_rn L1_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.nodeset v(L0_q)=0 v(L0_qb)=1.2 v(L1_q)=1.2 v(L1_qb)=0
.control
op
let i0 = -i(VL0_VDD) + -i(VL0_WBL) + -i(VL0_WBLB) + -i(VL0_RBL)
echo FIG i0 = $&i0
echo FIG q0 = $&v(L0_q)
let i1 = -i(VL1_VDD) + -i(VL1_WBL) + -i(VL1_WBLB) + -i(VL1_RBL)
echo FIG i1 = $&i1
echo FIG q1 = $&v(L1_q)
.endc
.end
