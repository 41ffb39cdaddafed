* Flenbit bench: retention transient (tt_1.2V_27C)
.lib cornerMOSlv.lib mos_tt
.temp 27
VDD vdd 0 PWL(0 1.2 10n 1.2 110n 0.1 1.11e-06 0.1 1.21e-06 1.2 1.3e-06 1.2)
XR1_PU1 R1_q R1_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XR1_PD1 R1_q R1_qb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1_PU2 R1_qb R1_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XR1_PD2 R1_qb R1_q 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1_AX1 vdd 0 R1_q 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
XR1_AX2 vdd 0 R1_qb 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
XR1_RD R1_rn R1_qb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XR1_RA vdd 0 R1_rn 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XR0_PU1 R0_q R0_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XR0_PD1 R0_q R0_qb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XR0_PU2 R0_qb R0_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
XR0_PD2 R0_qb R0_q 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XR0_AX1 vdd 0 R0_q 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
XR0_AX2 vdd 0 R0_qb 0 sg13_lv_nmos w=0.2u l=0.13u ng=1
XR0_RD R0_rn R0_qb 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
XR0_RA vdd 0 R0_rn 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
.ic v(R1_q)=1.2 v(R1_qb)=0 v(R0_q)=0 v(R0_qb)=1.2
.control
tran 1n 1.3e-06
let d1 = R1_q[length(R1_q)-1] - R1_qb[length(R1_qb)-1]
let d0 = R0_qb[length(R0_qb)-1] - R0_q[length(R0_q)-1]
echo FIG d1 = $&d1
echo FIG d0 = $&d0
.endc
.end
