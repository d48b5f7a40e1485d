* small extracted cell for the coupling split
.subckt pair A B C VSS
X0 A B VSS VSS sg13_lv_nmos ad=1p
+ as=1p w=0.15u l=0.13u
C0 A B 2f
C1 A C 3f
C2 C VSS 1f
C3 B C 0.5f
.ends pair
