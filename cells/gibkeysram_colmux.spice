.subckt gibkeysram_colmux BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SEL0 SEL1 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 VDD VSS

* select drivers
* each drives the gates of 16 pass devices, about 30 fF
XSEL0P SELB0 SEL0 VDD VDD sg13_lv_pmos w=2u l=0.13u
XSEL0N SELB0 SEL0 VSS VSS sg13_lv_nmos w=1u l=0.13u
XSEL1P SELB1 SEL1 VDD VDD sg13_lv_pmos w=2u l=0.13u
XSEL1N SELB1 SEL1 VSS VSS sg13_lv_nmos w=1u l=0.13u

* pass devices
* pmos, because the bitlines are sensed near VDD; 1 um tracks the bitline within
* 30 mV at slow and refills DL from it while precharged
XPASS0 BL0 SELB0 DL0 VDD sg13_lv_pmos w=1u l=0.13u
XPASSB0 BLB0 SELB0 DLB0 VDD sg13_lv_pmos w=1u l=0.13u
XPASS1 BL1 SELB1 DL0 VDD sg13_lv_pmos w=1u l=0.13u
XPASSB1 BLB1 SELB1 DLB0 VDD sg13_lv_pmos w=1u l=0.13u
XPASS2 BL2 SELB0 DL1 VDD sg13_lv_pmos w=1u l=0.13u
XPASSB2 BLB2 SELB0 DLB1 VDD sg13_lv_pmos w=1u l=0.13u
XPASS3 BL3 SELB1 DL1 VDD sg13_lv_pmos w=1u l=0.13u
XPASSB3 BLB3 SELB1 DLB1 VDD sg13_lv_pmos w=1u l=0.13u
XPASS4 BL4 SELB0 DL2 VDD sg13_lv_pmos w=1u l=0.13u
XPASSB4 BLB4 SELB0 DLB2 VDD sg13_lv_pmos w=1u l=0.13u
XPASS5 BL5 SELB1 DL2 VDD sg13_lv_pmos w=1u l=0.13u
XPASSB5 BLB5 SELB1 DLB2 VDD sg13_lv_pmos w=1u l=0.13u
XPASS6 BL6 SELB0 DL3 VDD sg13_lv_pmos w=1u l=0.13u
XPASSB6 BLB6 SELB0 DLB3 VDD sg13_lv_pmos w=1u l=0.13u
XPASS7 BL7 SELB1 DL3 VDD sg13_lv_pmos w=1u l=0.13u
XPASSB7 BLB7 SELB1 DLB3 VDD sg13_lv_pmos w=1u l=0.13u
XPASS8 BL8 SELB0 DL4 VDD sg13_lv_pmos w=1u l=0.13u
XPASSB8 BLB8 SELB0 DLB4 VDD sg13_lv_pmos w=1u l=0.13u
XPASS9 BL9 SELB1 DL4 VDD sg13_lv_pmos w=1u l=0.13u
XPASSB9 BLB9 SELB1 DLB4 VDD sg13_lv_pmos w=1u l=0.13u
XPASS10 BL10 SELB0 DL5 VDD sg13_lv_pmos w=1u l=0.13u
XPASSB10 BLB10 SELB0 DLB5 VDD sg13_lv_pmos w=1u l=0.13u
XPASS11 BL11 SELB1 DL5 VDD sg13_lv_pmos w=1u l=0.13u
XPASSB11 BLB11 SELB1 DLB5 VDD sg13_lv_pmos w=1u l=0.13u
XPASS12 BL12 SELB0 DL6 VDD sg13_lv_pmos w=1u l=0.13u
XPASSB12 BLB12 SELB0 DLB6 VDD sg13_lv_pmos w=1u l=0.13u
XPASS13 BL13 SELB1 DL6 VDD sg13_lv_pmos w=1u l=0.13u
XPASSB13 BLB13 SELB1 DLB6 VDD sg13_lv_pmos w=1u l=0.13u
XPASS14 BL14 SELB0 DL7 VDD sg13_lv_pmos w=1u l=0.13u
XPASSB14 BLB14 SELB0 DLB7 VDD sg13_lv_pmos w=1u l=0.13u
XPASS15 BL15 SELB1 DL7 VDD sg13_lv_pmos w=1u l=0.13u
XPASSB15 BLB15 SELB1 DLB7 VDD sg13_lv_pmos w=1u l=0.13u

* idle pull-up
* With no column selected a data line would keep the last read's split and share it
* into the next bitline, so it is pulled to VDD while both selects are low.
* 0.3 um refills the few fF of DL well inside one clock-low phase
XIDLE0 IDLE0 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEDL0 DL0 SEL1 IDLE0 VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEB0 IDLEB0 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEDLB0 DLB0 SEL1 IDLEB0 VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLE1 IDLE1 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEDL1 DL1 SEL1 IDLE1 VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEB1 IDLEB1 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEDLB1 DLB1 SEL1 IDLEB1 VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLE2 IDLE2 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEDL2 DL2 SEL1 IDLE2 VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEB2 IDLEB2 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEDLB2 DLB2 SEL1 IDLEB2 VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLE3 IDLE3 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEDL3 DL3 SEL1 IDLE3 VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEB3 IDLEB3 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEDLB3 DLB3 SEL1 IDLEB3 VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLE4 IDLE4 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEDL4 DL4 SEL1 IDLE4 VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEB4 IDLEB4 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEDLB4 DLB4 SEL1 IDLEB4 VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLE5 IDLE5 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEDL5 DL5 SEL1 IDLE5 VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEB5 IDLEB5 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEDLB5 DLB5 SEL1 IDLEB5 VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLE6 IDLE6 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEDL6 DL6 SEL1 IDLE6 VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEB6 IDLEB6 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEDLB6 DLB6 SEL1 IDLEB6 VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLE7 IDLE7 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEDL7 DL7 SEL1 IDLE7 VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEB7 IDLEB7 SEL0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XIDLEDLB7 DLB7 SEL1 IDLEB7 VDD sg13_lv_pmos w=0.3u l=0.13u
.ends gibkeysram_colmux
