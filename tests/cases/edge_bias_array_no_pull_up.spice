* gibkeysram_array, extracted by Magic
.subckt gibkeysram_array BL0 BL1 BLB0 BLB1 WL0 WL1 VDDA VSS
X0 xbit_0_0_q xbit_0_0_qb VDDA VDDA sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.35u pre_layout=0
X1 xbit_0_0_qb xbit_0_0_q VDDA VDDA sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.35u pre_layout=0
X2 xbit_0_0_q xbit_0_0_qb VSS VSS sg13_lv_nmos ad=82.15f pd=0.96u as=0.1054p ps=1.34u w=0.22u l=0.13u pre_layout=0
X3 VSS xbit_0_0_q xbit_0_0_qb VSS sg13_lv_nmos ad=0.1054p pd=1.34u as=82.15f ps=0.96u w=0.22u l=0.13u pre_layout=0
X4 BL0 WL0 xbit_0_0_q VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=82.15f ps=0.96u w=0.15u l=0.13u pre_layout=0
X5 xbit_0_0_qb WL0 BLB0 VSS sg13_lv_nmos ad=82.15f pd=0.96u as=0.1005p ps=1.34u w=0.15u l=0.13u
+ pre_layout=0
X10 xbit_0_1_q xbit_0_1_qb VDDA VDDA sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.35u pre_layout=0
X11 VDDA xbit_0_1_q xbit_0_1_qb VDDA sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.35u pre_layout=0
X12 xbit_0_1_q xbit_0_1_qb VSS VSS sg13_lv_nmos ad=82.15f pd=0.96u as=0.1054p ps=1.34u w=0.22u l=0.13u pre_layout=0
X13 VSS xbit_0_1_q xbit_0_1_qb VSS sg13_lv_nmos ad=0.1054p pd=1.34u as=82.15f ps=0.96u w=0.22u l=0.13u pre_layout=0
X14 BL1 WL0 xbit_0_1_q VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=82.15f ps=0.96u w=0.15u l=0.13u pre_layout=0
X15 xbit_0_1_qb WL0 BLB1 VSS sg13_lv_nmos ad=82.15f pd=0.96u as=0.1005p ps=1.34u w=0.15u l=0.13u
+ pre_layout=0
X20 xbit_1_0_q xbit_1_0_qb VDDA VDDA sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.35u pre_layout=0
X21 xbit_1_0_qb xbit_1_0_q VSS VDDA sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.35u pre_layout=0
X22 xbit_1_0_q xbit_1_0_qb VSS VSS sg13_lv_nmos ad=82.15f pd=0.96u as=0.1054p ps=1.34u w=0.22u l=0.13u pre_layout=0
X23 VSS xbit_1_0_q xbit_1_0_qb VSS sg13_lv_nmos ad=0.1054p pd=1.34u as=82.15f ps=0.96u w=0.22u l=0.13u pre_layout=0
X24 BL0 WL1 xbit_1_0_q VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=82.15f ps=0.96u w=0.15u l=0.13u pre_layout=0
X25 xbit_1_0_qb WL1 BLB0 VSS sg13_lv_nmos ad=82.15f pd=0.96u as=0.1005p ps=1.34u w=0.15u l=0.13u
+ pre_layout=0
X30 xbit_1_1_q xbit_1_1_qb VDDA VDDA sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.35u pre_layout=0
X31 VDDA xbit_1_1_q xbit_1_1_qb VDDA sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.35u pre_layout=0
X32 xbit_1_1_q xbit_1_1_qb VSS VSS sg13_lv_nmos ad=82.15f pd=0.96u as=0.1054p ps=1.34u w=0.22u l=0.13u pre_layout=0
X33 VSS xbit_1_1_q xbit_1_1_qb VSS sg13_lv_nmos ad=0.1054p pd=1.34u as=82.15f ps=0.96u w=0.22u l=0.13u pre_layout=0
X34 BL1 WL1 xbit_1_1_q VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=82.15f ps=0.96u w=0.15u l=0.13u pre_layout=0
X35 xbit_1_1_qb WL1 BLB1 VSS sg13_lv_nmos ad=82.15f pd=0.96u as=0.1005p ps=1.34u w=0.15u l=0.13u
+ pre_layout=0
X90 VSS VDDA VDDA VDDA sg13_lv_pmos ad=55.5f pd=0.74u as=0 ps=0 w=0.15u l=0.35u pre_layout=0
Cw1 xbit_0_1_q xbit_0_1_qb 1.3308e-16
Cw2 VSS xbit_0_1_qb 1.3023e-16
Cw3 xbit_0_0_q xbit_1_1_qb 2.861e-17
.ends gibkeysram_array
