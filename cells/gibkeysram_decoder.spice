.subckt gibkeysram_decoder_row PA PB WLEN CLRB WL VDD VSS
* row select nand3, 4 + 4 predecode loads, so minimum-ish
XPA SEL PA VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPB SEL PB VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XPE SEL WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XNA SEL PA N1 VSS sg13_lv_nmos w=0.60u l=0.13u
XNB N1 PB N2 VSS sg13_lv_nmos w=0.60u l=0.13u
XNE N2 WLEN VSS VSS sg13_lv_nmos w=0.60u l=0.13u

* wordline nand2: 32 access gates and 4 dummy gates plus 5 fF of drawn wire, about 18 fF;
* rises in ~60 ps at typ
XPD WL SEL VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XPC WL CLRB VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XND WL SEL N3 VSS sg13_lv_nmos w=1.00u l=0.13u
XNC N3 CLRB VSS VSS sg13_lv_nmos w=1.00u l=0.13u
.ends gibkeysram_decoder_row

.subckt gibkeysram_decoder_nor2 A B Y VDD VSS
* predecode line drives 4 row nand3 inputs
XPA N1 A VDD VDD sg13_lv_pmos w=0.80u l=0.13u
XPB Y B N1 VDD sg13_lv_pmos w=0.80u l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends gibkeysram_decoder_nor2

.subckt gibkeysram_decoder_inv A Y VDD VSS
* address complement, 2 nor2 loads
XP Y A VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u
.ends gibkeysram_decoder_inv

.subckt gibkeysram_decoder RA0 RA1 RA2 RA3 WLEN CLR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9
+ WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complements
XI0 RA0 RB0 VDD VSS gibkeysram_decoder_inv
XI1 RA1 RB1 VDD VSS gibkeysram_decoder_inv
XI2 RA2 RB2 VDD VSS gibkeysram_decoder_inv
XI3 RA3 RB3 VDD VSS gibkeysram_decoder_inv

* clear complement, 16 wordline gates
XPCLR CLRB CLR VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XNCLR CLRB CLR VSS VSS sg13_lv_nmos w=0.60u l=0.13u

* low predecode, PA(j) = (RA1 RA0 = j)
XL0 RA0 RA1 PA0 VDD VSS gibkeysram_decoder_nor2
XL1 RB0 RA1 PA1 VDD VSS gibkeysram_decoder_nor2
XL2 RA0 RB1 PA2 VDD VSS gibkeysram_decoder_nor2
XL3 RB0 RB1 PA3 VDD VSS gibkeysram_decoder_nor2

* high predecode, PB(k) = (RA3 RA2 = k)
XH0 RA2 RA3 PB0 VDD VSS gibkeysram_decoder_nor2
XH1 RB2 RA3 PB1 VDD VSS gibkeysram_decoder_nor2
XH2 RA2 RB3 PB2 VDD VSS gibkeysram_decoder_nor2
XH3 RB2 RB3 PB3 VDD VSS gibkeysram_decoder_nor2

* wordline drivers
XR0 PA0 PB0 WLEN CLRB WL0 VDD VSS gibkeysram_decoder_row
XR1 PA1 PB0 WLEN CLRB WL1 VDD VSS gibkeysram_decoder_row
XR2 PA2 PB0 WLEN CLRB WL2 VDD VSS gibkeysram_decoder_row
XR3 PA3 PB0 WLEN CLRB WL3 VDD VSS gibkeysram_decoder_row
XR4 PA0 PB1 WLEN CLRB WL4 VDD VSS gibkeysram_decoder_row
XR5 PA1 PB1 WLEN CLRB WL5 VDD VSS gibkeysram_decoder_row
XR6 PA2 PB1 WLEN CLRB WL6 VDD VSS gibkeysram_decoder_row
XR7 PA3 PB1 WLEN CLRB WL7 VDD VSS gibkeysram_decoder_row
XR8 PA0 PB2 WLEN CLRB WL8 VDD VSS gibkeysram_decoder_row
XR9 PA1 PB2 WLEN CLRB WL9 VDD VSS gibkeysram_decoder_row
XR10 PA2 PB2 WLEN CLRB WL10 VDD VSS gibkeysram_decoder_row
XR11 PA3 PB2 WLEN CLRB WL11 VDD VSS gibkeysram_decoder_row
XR12 PA0 PB3 WLEN CLRB WL12 VDD VSS gibkeysram_decoder_row
XR13 PA1 PB3 WLEN CLRB WL13 VDD VSS gibkeysram_decoder_row
XR14 PA2 PB3 WLEN CLRB WL14 VDD VSS gibkeysram_decoder_row
XR15 PA3 PB3 WLEN CLRB WL15 VDD VSS gibkeysram_decoder_row
.ends gibkeysram_decoder
