* a cell under another name
.subckt other_bitcell BL BLB WL VDDA VSS
XPUL Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u
XPUR QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u
XPDL Q QB VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.22u l=0.13u
.ends other_bitcell
