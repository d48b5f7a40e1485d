* gibkeysram_bitcell: 6T cell, dual-mode sizing
* sigma(Vth) = A / sqrt(W L), A = 3.9 mV um (nmos), 2.2 mV um (pmos)
.subckt gibkeysram_bitcell BL BLB WL VDDA VSS

* pull-up: minimum pmos, 15.8 mV each; weakest device so writes win
XPUL Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XPUR QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u

* pull-down: cell ratio 2.1 against the access device for read SNM; 16.7 mV each
XPDL Q QB VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u

* access: 0.15 um length trims read current for SNM; 24.2 mV each, off and at 0 V during the race
XPGL BL WL Q VSS sg13_lv_nmos w=0.20u l=0.15u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.15u
.ends gibkeysram_bitcell
