* flenbit_8t_1w1r: Flenbit 8t_1w1r bitcell (generated; do not edit)
.subckt flenbit_8t_1w1r WWL WBL WBLB RWL RBL VDD VSS
XPU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XPD1 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XPD2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XAX1 WBL WWL Q VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XAX2 WBLB WWL QB VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XRD RN QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XRA RBL RWL RN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends flenbit_8t_1w1r
