* ports in another order, with a wider pull-down pair
.subckt gibkeysram_bitcell VDDA VSS WL
+ BL BLB
XPUL Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u
XPUR QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u
XPDL Q QB VSS VSS sg13_lv_nmos w=0.44u l=0.13u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.44u l=0.13u
XPGL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u
.ends gibkeysram_bitcell
