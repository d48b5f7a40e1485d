* storage nodes named otherwise
.subckt gibkeysram_bitcell BL BLB WL VDDA VSS
XPUL Q NB VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u
XPUR NB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u
XPDL Q NB VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XPDR NB Q VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XPGL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u
XPGR BLB WL NB VSS sg13_lv_nmos w=0.15u l=0.13u
.ends gibkeysram_bitcell
