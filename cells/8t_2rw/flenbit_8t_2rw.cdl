* flenbit_8t_2rw: Flenbit 8t_2rw bitcell, CDL for LVS (generated)
.SUBCKT flenbit_8t_2rw WLA BLA BLBA WLB BLB BLBB VDD VSS
MPU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
MPD1 Q QB VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MPU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1
MPD2 QB Q VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1
MAX1A BLA WLA Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MAX2A BLBA WLA QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MAX1B BLB WLB Q VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MAX2B BLBB WLB QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ENDS flenbit_8t_2rw
