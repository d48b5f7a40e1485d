* gibkeysram_bitcell: 6T cell, dual-mode sizing
* sigma(Vth) = A / sqrt(W L), A = 3.9 mV um (nmos), 2.2 mV um (pmos)
* lv nmos leaks least at minimum length (halo), lv pmos at 0.18 um and above
.subckt gibkeysram_bitcell BL BLB WL VDDA VSS

* pull-up: long and weak, so writes win and it leaks 0.2 nA at ff 85 C; 9.6 mV each
XPUL Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u
XPUR QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u

* pull-down: cell ratio 1.5 for read SNM, at the width that leaks least; 23.1 mV each
XPDL Q QB VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.22u l=0.13u

* access: minimum device; 27.9 mV each, off with both ends at 0 V during the race
XPGL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u
.ends gibkeysram_bitcell
