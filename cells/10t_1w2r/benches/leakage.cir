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
VL0_RWL0 L0_rwl0 0 0
VL0_RBL0 L0_rbl0 0 1.2
VL0_RWL1 L0_rwl1 0 0
VL0_RBL1 L0_rbl1 0 1.2
XL0_PU1 L0_q L0_qb L0_vdd L0_vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XL0_PD1 L0_q L0_qb L0_vss L0_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XL0_PU2 L0_qb L0_q L0_vdd L0_vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XL0_PD2 L0_qb L0_q L0_vss L0_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XL0_AX1 L0_wbl L0_wwl L0_q L0_vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XL0_AX2 L0_wblb L0_wwl L0_qb L0_vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XL0_RD0 L0_rn0 L0_qb L0_vss L0_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XL0_RA0 L0_rbl0 L0_rwl0 L0_rn0 L0_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XL0_RD1 L0_rn1 L0_q L0_vss L0_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XL0_RA1 L0_rbl1 L0_rwl1 L0_rn1 L0_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
VL1_VDD L1_vdd 0 1.2
VL1_VSS L1_vss 0 0
VL1_WWL L1_wwl 0 0
VL1_WBL L1_wbl 0 1.2
VL1_WBLB L1_wblb 0 1.2
VL1_RWL0 L1_rwl0 0 0
VL1_RBL0 L1_rbl0 0 1.2
VL1_RWL1 L1_rwl1 0 0
VL1_RBL1 L1_rbl1 0 1.2
XL1_PU1 L1_q L1_qb L1_vdd L1_vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XL1_PD1 L1_q L1_qb L1_vss L1_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XL1_PU2 L1_qb L1_q L1_vdd L1_vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XL1_PD2 L1_qb L1_q L1_vss L1_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XL1_AX1 L1_wbl L1_wwl L1_q L1_vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XL1_AX2 L1_wblb L1_wwl L1_qb L1_vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XL1_RD0 L1_rn0 L1_qb L1_vss L1_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XL1_RA0 L1_rbl0 L1_rwl0 L1_rn0 L1_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XL1_RD1 L1_rn1 L1_q L1_vss L1_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XL1_RA1 L1_rbl1 L1_rwl1 L1_rn1 L1_vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.nodeset v(L0_q)=0 v(L0_qb)=1.2 v(L1_q)=1.2 v(L1_qb)=0
.control
op
let i0 = -i(VL0_VDD) + -i(VL0_WBL) + -i(VL0_WBLB) + -i(VL0_RBL0) + -i(VL0_RBL1)
echo FIG i0 = $&i0
echo FIG q0 = $&v(L0_q)
let i1 = -i(VL1_VDD) + -i(VL1_WBL) + -i(VL1_WBLB) + -i(VL1_RBL0) + -i(VL1_RBL1)
echo FIG i1 = $&i1
echo FIG q1 = $&v(L1_q)
.endc
.end
