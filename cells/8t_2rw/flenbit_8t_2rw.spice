* flenbit_8t_2rw: Flenbit 8t_2rw bitcell (generated; do not edit)
.subckt flenbit_8t_2rw WLA BLA BLBA WLB BLB BLBB VDD VSS
XPU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XPD1 Q QB VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XPU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
XPD2 QB Q VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
XAX1A BLA WLA Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XAX2A BLBA WLA QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XAX1B BLB WLB Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XAX2B BLBB WLB QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends flenbit_8t_2rw
