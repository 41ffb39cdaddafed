* flenbit_10t_1w2r: Flenbit 10t_1w2r bitcell, CDL for LVS (generated)
.SUBCKT flenbit_10t_1w2r WWL WBL WBLB RWL0 RBL0 RWL1 RBL1 VDD VSS
MPU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
MPD1 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
MPD2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MAX1 WBL WWL Q VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
MAX2 WBLB WWL QB VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
MRD0 RN0 QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MRA0 RBL0 RWL0 RN0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MRD1 RN1 Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MRA1 RBL1 RWL1 RN1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ENDS flenbit_10t_1w2r
