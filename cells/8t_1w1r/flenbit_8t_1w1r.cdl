* flenbit_8t_1w1r: Flenbit 8t_1w1r bitcell, CDL for LVS (generated)
.SUBCKT flenbit_8t_1w1r WWL WBL WBLB RWL RBL VDD VSS
MPU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
MPD1 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MPU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
MPD2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MAX1 WBL WWL Q VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
MAX2 WBLB WWL QB VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
MRD RN QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MRA RBL RWL RN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ENDS flenbit_8t_1w1r
