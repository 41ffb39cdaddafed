* Flenbit bench: read swing (tt_0.8V_27C)
.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd=0.8
VDD vdd 0 0.8
Xc0r0_PU1 c0r0_q c0r0_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r0_PD1 c0r0_q c0r0_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r0_PU2 c0r0_qb c0r0_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r0_PD2 c0r0_qb c0r0_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r0_AX1A c0_bl c0_wl c0r0_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r0_AX2A c0_blb c0_wl c0r0_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r0_AX1B vdd 0 c0r0_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r0_AX2B vdd 0 c0r0_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r1_PU1 c0r1_q c0r1_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r1_PD1 c0r1_q c0r1_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r1_PU2 c0r1_qb c0r1_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r1_PD2 c0r1_qb c0r1_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r1_AX1A c0_bl 0 c0r1_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r1_AX2A c0_blb 0 c0r1_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r1_AX1B vdd 0 c0r1_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r1_AX2B vdd 0 c0r1_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r2_PU1 c0r2_q c0r2_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r2_PD1 c0r2_q c0r2_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r2_PU2 c0r2_qb c0r2_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r2_PD2 c0r2_qb c0r2_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r2_AX1A c0_bl 0 c0r2_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r2_AX2A c0_blb 0 c0r2_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r2_AX1B vdd 0 c0r2_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r2_AX2B vdd 0 c0r2_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r3_PU1 c0r3_q c0r3_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r3_PD1 c0r3_q c0r3_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r3_PU2 c0r3_qb c0r3_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r3_PD2 c0r3_qb c0r3_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r3_AX1A c0_bl 0 c0r3_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r3_AX2A c0_blb 0 c0r3_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r3_AX1B vdd 0 c0r3_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r3_AX2B vdd 0 c0r3_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r4_PU1 c0r4_q c0r4_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r4_PD1 c0r4_q c0r4_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r4_PU2 c0r4_qb c0r4_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r4_PD2 c0r4_qb c0r4_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r4_AX1A c0_bl 0 c0r4_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r4_AX2A c0_blb 0 c0r4_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r4_AX1B vdd 0 c0r4_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r4_AX2B vdd 0 c0r4_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r5_PU1 c0r5_q c0r5_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r5_PD1 c0r5_q c0r5_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r5_PU2 c0r5_qb c0r5_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r5_PD2 c0r5_qb c0r5_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r5_AX1A c0_bl 0 c0r5_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r5_AX2A c0_blb 0 c0r5_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r5_AX1B vdd 0 c0r5_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r5_AX2B vdd 0 c0r5_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r6_PU1 c0r6_q c0r6_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r6_PD1 c0r6_q c0r6_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r6_PU2 c0r6_qb c0r6_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r6_PD2 c0r6_qb c0r6_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r6_AX1A c0_bl 0 c0r6_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r6_AX2A c0_blb 0 c0r6_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r6_AX1B vdd 0 c0r6_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r6_AX2B vdd 0 c0r6_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r7_PU1 c0r7_q c0r7_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r7_PD1 c0r7_q c0r7_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r7_PU2 c0r7_qb c0r7_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r7_PD2 c0r7_qb c0r7_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r7_AX1A c0_bl 0 c0r7_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r7_AX2A c0_blb 0 c0r7_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r7_AX1B vdd 0 c0r7_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r7_AX2B vdd 0 c0r7_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r8_PU1 c0r8_q c0r8_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r8_PD1 c0r8_q c0r8_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r8_PU2 c0r8_qb c0r8_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r8_PD2 c0r8_qb c0r8_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r8_AX1A c0_bl 0 c0r8_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r8_AX2A c0_blb 0 c0r8_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r8_AX1B vdd 0 c0r8_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r8_AX2B vdd 0 c0r8_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r9_PU1 c0r9_q c0r9_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r9_PD1 c0r9_q c0r9_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r9_PU2 c0r9_qb c0r9_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r9_PD2 c0r9_qb c0r9_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r9_AX1A c0_bl 0 c0r9_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r9_AX2A c0_blb 0 c0r9_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r9_AX1B vdd 0 c0r9_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r9_AX2B vdd 0 c0r9_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r10_PU1 c0r10_q c0r10_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r10_PD1 c0r10_q c0r10_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r10_PU2 c0r10_qb c0r10_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r10_PD2 c0r10_qb c0r10_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r10_AX1A c0_bl 0 c0r10_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r10_AX2A c0_blb 0 c0r10_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r10_AX1B vdd 0 c0r10_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r10_AX2B vdd 0 c0r10_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r11_PU1 c0r11_q c0r11_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r11_PD1 c0r11_q c0r11_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r11_PU2 c0r11_qb c0r11_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r11_PD2 c0r11_qb c0r11_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r11_AX1A c0_bl 0 c0r11_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r11_AX2A c0_blb 0 c0r11_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r11_AX1B vdd 0 c0r11_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r11_AX2B vdd 0 c0r11_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r12_PU1 c0r12_q c0r12_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r12_PD1 c0r12_q c0r12_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r12_PU2 c0r12_qb c0r12_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r12_PD2 c0r12_qb c0r12_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r12_AX1A c0_bl 0 c0r12_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r12_AX2A c0_blb 0 c0r12_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r12_AX1B vdd 0 c0r12_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r12_AX2B vdd 0 c0r12_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r13_PU1 c0r13_q c0r13_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r13_PD1 c0r13_q c0r13_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r13_PU2 c0r13_qb c0r13_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r13_PD2 c0r13_qb c0r13_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r13_AX1A c0_bl 0 c0r13_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r13_AX2A c0_blb 0 c0r13_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r13_AX1B vdd 0 c0r13_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r13_AX2B vdd 0 c0r13_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r14_PU1 c0r14_q c0r14_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r14_PD1 c0r14_q c0r14_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r14_PU2 c0r14_qb c0r14_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r14_PD2 c0r14_qb c0r14_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r14_AX1A c0_bl 0 c0r14_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r14_AX2A c0_blb 0 c0r14_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r14_AX1B vdd 0 c0r14_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r14_AX2B vdd 0 c0r14_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r15_PU1 c0r15_q c0r15_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r15_PD1 c0r15_q c0r15_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r15_PU2 c0r15_qb c0r15_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc0r15_PD2 c0r15_qb c0r15_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc0r15_AX1A c0_bl 0 c0r15_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r15_AX2A c0_blb 0 c0r15_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r15_AX1B vdd 0 c0r15_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc0r15_AX2B vdd 0 c0r15_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
VWL_c0 c0_wl 0 PWL(0 0 1.5e-09 0 1.55e-09 0.8)
XPCH_c0 c0_bl pchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPCHB_c0 c0_blb pchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
Xc1r0_PU1 c1r0_q c1r0_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r0_PD1 c1r0_q c1r0_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r0_PU2 c1r0_qb c1r0_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r0_PD2 c1r0_qb c1r0_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r0_AX1A c1_bl c1_wl c1r0_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r0_AX2A c1_blb c1_wl c1r0_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r0_AX1B vdd 0 c1r0_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r0_AX2B vdd 0 c1r0_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r1_PU1 c1r1_q c1r1_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r1_PD1 c1r1_q c1r1_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r1_PU2 c1r1_qb c1r1_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r1_PD2 c1r1_qb c1r1_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r1_AX1A c1_bl 0 c1r1_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r1_AX2A c1_blb 0 c1r1_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r1_AX1B vdd 0 c1r1_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r1_AX2B vdd 0 c1r1_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r2_PU1 c1r2_q c1r2_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r2_PD1 c1r2_q c1r2_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r2_PU2 c1r2_qb c1r2_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r2_PD2 c1r2_qb c1r2_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r2_AX1A c1_bl 0 c1r2_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r2_AX2A c1_blb 0 c1r2_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r2_AX1B vdd 0 c1r2_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r2_AX2B vdd 0 c1r2_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r3_PU1 c1r3_q c1r3_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r3_PD1 c1r3_q c1r3_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r3_PU2 c1r3_qb c1r3_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r3_PD2 c1r3_qb c1r3_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r3_AX1A c1_bl 0 c1r3_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r3_AX2A c1_blb 0 c1r3_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r3_AX1B vdd 0 c1r3_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r3_AX2B vdd 0 c1r3_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r4_PU1 c1r4_q c1r4_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r4_PD1 c1r4_q c1r4_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r4_PU2 c1r4_qb c1r4_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r4_PD2 c1r4_qb c1r4_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r4_AX1A c1_bl 0 c1r4_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r4_AX2A c1_blb 0 c1r4_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r4_AX1B vdd 0 c1r4_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r4_AX2B vdd 0 c1r4_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r5_PU1 c1r5_q c1r5_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r5_PD1 c1r5_q c1r5_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r5_PU2 c1r5_qb c1r5_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r5_PD2 c1r5_qb c1r5_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r5_AX1A c1_bl 0 c1r5_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r5_AX2A c1_blb 0 c1r5_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r5_AX1B vdd 0 c1r5_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r5_AX2B vdd 0 c1r5_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r6_PU1 c1r6_q c1r6_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r6_PD1 c1r6_q c1r6_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r6_PU2 c1r6_qb c1r6_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r6_PD2 c1r6_qb c1r6_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r6_AX1A c1_bl 0 c1r6_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r6_AX2A c1_blb 0 c1r6_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r6_AX1B vdd 0 c1r6_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r6_AX2B vdd 0 c1r6_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r7_PU1 c1r7_q c1r7_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r7_PD1 c1r7_q c1r7_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r7_PU2 c1r7_qb c1r7_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r7_PD2 c1r7_qb c1r7_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r7_AX1A c1_bl 0 c1r7_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r7_AX2A c1_blb 0 c1r7_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r7_AX1B vdd 0 c1r7_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r7_AX2B vdd 0 c1r7_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r8_PU1 c1r8_q c1r8_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r8_PD1 c1r8_q c1r8_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r8_PU2 c1r8_qb c1r8_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r8_PD2 c1r8_qb c1r8_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r8_AX1A c1_bl 0 c1r8_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r8_AX2A c1_blb 0 c1r8_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r8_AX1B vdd 0 c1r8_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r8_AX2B vdd 0 c1r8_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r9_PU1 c1r9_q c1r9_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r9_PD1 c1r9_q c1r9_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r9_PU2 c1r9_qb c1r9_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r9_PD2 c1r9_qb c1r9_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r9_AX1A c1_bl 0 c1r9_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r9_AX2A c1_blb 0 c1r9_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r9_AX1B vdd 0 c1r9_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r9_AX2B vdd 0 c1r9_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r10_PU1 c1r10_q c1r10_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r10_PD1 c1r10_q c1r10_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r10_PU2 c1r10_qb c1r10_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r10_PD2 c1r10_qb c1r10_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r10_AX1A c1_bl 0 c1r10_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r10_AX2A c1_blb 0 c1r10_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r10_AX1B vdd 0 c1r10_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r10_AX2B vdd 0 c1r10_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r11_PU1 c1r11_q c1r11_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r11_PD1 c1r11_q c1r11_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r11_PU2 c1r11_qb c1r11_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r11_PD2 c1r11_qb c1r11_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r11_AX1A c1_bl 0 c1r11_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r11_AX2A c1_blb 0 c1r11_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r11_AX1B vdd 0 c1r11_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r11_AX2B vdd 0 c1r11_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r12_PU1 c1r12_q c1r12_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r12_PD1 c1r12_q c1r12_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r12_PU2 c1r12_qb c1r12_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r12_PD2 c1r12_qb c1r12_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r12_AX1A c1_bl 0 c1r12_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r12_AX2A c1_blb 0 c1r12_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r12_AX1B vdd 0 c1r12_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r12_AX2B vdd 0 c1r12_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r13_PU1 c1r13_q c1r13_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r13_PD1 c1r13_q c1r13_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r13_PU2 c1r13_qb c1r13_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r13_PD2 c1r13_qb c1r13_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r13_AX1A c1_bl 0 c1r13_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r13_AX2A c1_blb 0 c1r13_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r13_AX1B vdd 0 c1r13_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r13_AX2B vdd 0 c1r13_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r14_PU1 c1r14_q c1r14_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r14_PD1 c1r14_q c1r14_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r14_PU2 c1r14_qb c1r14_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r14_PD2 c1r14_qb c1r14_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r14_AX1A c1_bl 0 c1r14_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r14_AX2A c1_blb 0 c1r14_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r14_AX1B vdd 0 c1r14_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r14_AX2B vdd 0 c1r14_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r15_PU1 c1r15_q c1r15_qb vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r15_PD1 c1r15_q c1r15_qb 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r15_PU2 c1r15_qb c1r15_q vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1
Xc1r15_PD2 c1r15_qb c1r15_q 0 0 sg13_lv_nmos w=0.55u l=0.13u ng=1
Xc1r15_AX1A c1_bl 0 c1r15_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r15_AX2A c1_blb 0 c1r15_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r15_AX1B vdd 0 c1r15_q 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
Xc1r15_AX2B vdd 0 c1r15_qb 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
VWL_c1 c1_wl 0 PWL(0 0 1.5e-09 0 1.55e-09 0.8)
XPCH_c1 c1_bl pchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XPCHB_c1 c1_blb pchb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
VPCH pchb 0 PWL(0 0 1e-09 0 1.05e-09 0.8)
.ic v(c0r0_q)=0 v(c0r0_qb)=0.8 v(c0r1_q)=0.8 v(c0r1_qb)=0 v(c0r2_q)=0.8 v(c0r2_qb)=0 v(c0r3_q)=0.8 v(c0r3_qb)=0 v(c0r4_q)=0.8 v(c0r4_qb)=0 v(c0r5_q)=0.8 v(c0r5_qb)=0 v(c0r6_q)=0.8 v(c0r6_qb)=0 v(c0r7_q)=0.8 v(c0r7_qb)=0 v(c0r8_q)=0.8 v(c0r8_qb)=0 v(c0r9_q)=0.8 v(c0r9_qb)=0 v(c0r10_q)=0.8 v(c0r10_qb)=0 v(c0r11_q)=0.8 v(c0r11_qb)=0 v(c0r12_q)=0.8 v(c0r12_qb)=0 v(c0r13_q)=0.8 v(c0r13_qb)=0 v(c0r14_q)=0.8 v(c0r14_qb)=0 v(c0r15_q)=0.8 v(c0r15_qb)=0 v(c1r0_q)=0.8 v(c1r0_qb)=0 v(c1r1_q)=0 v(c1r1_qb)=0.8 v(c1r2_q)=0 v(c1r2_qb)=0.8 v(c1r3_q)=0 v(c1r3_qb)=0.8 v(c1r4_q)=0 v(c1r4_qb)=0.8 v(c1r5_q)=0 v(c1r5_qb)=0.8 v(c1r6_q)=0 v(c1r6_qb)=0.8 v(c1r7_q)=0 v(c1r7_qb)=0.8 v(c1r8_q)=0 v(c1r8_qb)=0.8 v(c1r9_q)=0 v(c1r9_qb)=0.8 v(c1r10_q)=0 v(c1r10_qb)=0.8 v(c1r11_q)=0 v(c1r11_qb)=0.8 v(c1r12_q)=0 v(c1r12_qb)=0.8 v(c1r13_q)=0 v(c1r13_qb)=0.8 v(c1r14_q)=0 v(c1r14_qb)=0.8 v(c1r15_q)=0 v(c1r15_qb)=0.8
.control
tran 10p 2.2e-08
meas tran v0 FIND v(c0_bl) AT=1.5e-09
meas tran v1 FIND v(c1_bl) AT=1.5e-09
let target = v0 - 0.1
meas tran tsw TRIG v(c0_wl) VAL=0.4 RISE=1 TARG v(c0_bl) VAL=$&target FALL=1
meas tran v1end FIND v(c1_bl) AT=2.15e-08
echo FIG tsw = $&tsw
let dr = v1 - v1end
echo FIG droop = $&dr
wrdata swing.dat v(c0_bl) v(c1_bl) v(c0_wl)
.endc
.end
