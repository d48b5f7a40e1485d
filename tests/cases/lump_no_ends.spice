.subckt pair A B VSS
X0 A B VSS VSS sg13_lv_nmos w=0.15u l=0.13u
C1 A B 1f
