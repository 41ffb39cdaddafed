* Flenbit bench: leakage (tt_1.2V_27C)
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=1.2
VDD vdd 0 1.2
VL0_VDD L0_vdd 0 1.2
VL0_VSS L0_vss 0 0
VL0_WLA L0_wla 0 0
VL0_BLA L0_bla 0 1.2
VL0_BLBA L0_blba 0 1.2
VL0_WLB L0_wlb 0 0
VL0_BLB L0_blb 0 1.2
VL0_BLBB L0_blbb 0 1.2
XL0_PU1 L0_q L0_qb L0_vdd L0_vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XL0_PD1 L0_q L0_qb L0_vss L0_vss sg13_lv_nmos w=0.55u l=0.13u ng=1
XL0_PU2 L0_qb L0_q L0_vdd L0_vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XL0_PD2 L0_qb L0_q L0_vss L0_vss sg13_lv_nmos w=0.55u l=0.13u ng=1
XL0_AX1A L0_bla L0_wla L0_q L0_vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XL0_AX2A L0_blba L0_wla L0_qb L0_vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XL0_AX1B L0_blb L0_wlb L0_q L0_vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XL0_AX2B L0_blbb L0_wlb L0_qb L0_vss sg13_lv_nmos w=0.15u l=0.13u ng=1
VL1_VDD L1_vdd 0 1.2
VL1_VSS L1_vss 0 0
VL1_WLA L1_wla 0 0
VL1_BLA L1_bla 0 1.2
VL1_BLBA L1_blba 0 1.2
VL1_WLB L1_wlb 0 0
VL1_BLB L1_blb 0 1.2
VL1_BLBB L1_blbb 0 1.2
XL1_PU1 L1_q L1_qb L1_vdd L1_vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XL1_PD1 L1_q L1_qb L1_vss L1_vss sg13_lv_nmos w=0.55u l=0.13u ng=1
XL1_PU2 L1_qb L1_q L1_vdd L1_vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XL1_PD2 L1_qb L1_q L1_vss L1_vss sg13_lv_nmos w=0.55u l=0.13u ng=1
XL1_AX1A L1_bla L1_wla L1_q L1_vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XL1_AX2A L1_blba L1_wla L1_qb L1_vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XL1_AX1B L1_blb L1_wlb L1_q L1_vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XL1_AX2B L1_blbb L1_wlb L1_qb L1_vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.nodeset v(L0_q)=0 v(L0_qb)=1.2 v(L1_q)=1.2 v(L1_qb)=0
.control
op
let i0 = -i(VL0_VDD) + -i(VL0_BLA) + -i(VL0_BLBA) + -i(VL0_BLB) + -i(VL0_BLBB)
echo FIG i0 = $&i0
echo FIG q0 = $&v(L0_q)
let i1 = -i(VL1_VDD) + -i(VL1_BLA) + -i(VL1_BLBA) + -i(VL1_BLB) + -i(VL1_BLBB)
echo FIG i1 = $&i1
echo FIG q1 = $&v(L1_q)
.endc
.end
