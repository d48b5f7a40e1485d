.subckt gibkeysram CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
+ PWR_EN RDY VDD VSS

XHEADER PWR_EN VDD VDDA CLR RDY VSS gibkeysram_header

XCTRL CLK CE WE A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 RDY CLR
+ RA0 RA1 RA2 RA3 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 SEL0 SEL1 PRE_B WLEN SAE WEN HOLD VDD VSS gibkeysram_ctrl

XDECODER RA0 RA1 RA2 RA3 WLEN CLR WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS gibkeysram_decoder

XARRAY BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS gibkeysram_array

XPREWR BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ PRE_B WEN SEL0 SEL1 WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 HOLD VDD VSS gibkeysram_prewr

XCOLMUX BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ SEL0 SEL1 DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DLB0 DLB1 DLB2 DLB3 DLB4 DLB5 DLB6 DLB7 VDD VSS gibkeysram_colmux

XSA0 DL0 DLB0 SAE Q0 VDD VSS gibkeysram_sa
XSA1 DL1 DLB1 SAE Q1 VDD VSS gibkeysram_sa
XSA2 DL2 DLB2 SAE Q2 VDD VSS gibkeysram_sa
XSA3 DL3 DLB3 SAE Q3 VDD VSS gibkeysram_sa
XSA4 DL4 DLB4 SAE Q4 VDD VSS gibkeysram_sa
XSA5 DL5 DLB5 SAE Q5 VDD VSS gibkeysram_sa
XSA6 DL6 DLB6 SAE Q6 VDD VSS gibkeysram_sa
XSA7 DL7 DLB7 SAE Q7 VDD VSS gibkeysram_sa
.ends gibkeysram
