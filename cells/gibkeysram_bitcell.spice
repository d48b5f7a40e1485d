.subckt gibkeysram_bitcell BL BLB WL VDDA VSS

* pull-up: pull-up ratio 0.37 against the access device, so writes win
* long because lv pmos leaks least from 0.18 um up (0.2 nA at ff 85 C)
* sigma(Vth) 9.6 mV each, from 2.2 mV um over sqrt(W L); the pair decides the power-up race,
* which is seeded with both nodes near a fifth of VDDA, where only the pull-ups conduct
XPUL Q QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u
XPUR QB Q VDDA VDDA sg13_lv_pmos w=0.15u l=0.35u

* pull-down: cell ratio 1.47 for read SNM, at the width that leaks least
* minimum length because lv nmos leaks least there (halo)
* sigma(Vth) 23.1 mV each, from 3.9 mV um; weighs little in the power-up race (gates under 0.1 V)
XPDL Q QB VSS VSS sg13_lv_nmos w=0.22u l=0.13u
XPDR QB Q VSS VSS sg13_lv_nmos w=0.22u l=0.13u

* access: minimum device, off with both ends at 0 V during the power-up race
* sigma(Vth) 27.9 mV each, which counts little while the wordline is low
XPGL BL WL Q VSS sg13_lv_nmos w=0.15u l=0.13u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.13u
.ends gibkeysram_bitcell
