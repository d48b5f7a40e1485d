* a body port beside the five
.subckt gibkeysram_bitcell BL BLB WL VDDA VSS VNW
XPUL Q QB VDDA VNW sg13_lv_pmos w=0.15u l=0.35u
XPUR QB Q VDDA VNW sg13_lv_pmos w=0.15u l=0.35u
XPDL Q QB VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XPGL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u
.ends gibkeysram_bitcell
