.subckt gibkeysram_sa INP INN SAE OUT VDD VSS

* tail and input pair
* 1 um tail meets 0.4 ns at typ with the least kickback on the data lines
XTAIL TAIL SAE VSS VSS sg13_lv_nmos w=1u l=0.13u
* 4/0.13 pair: 7.6 mV sigma of the pair
XINP DRAINP INP TAIL VSS sg13_lv_nmos w=4u l=0.13u
XINN DRAINN INN TAIL VSS sg13_lv_nmos w=4u l=0.13u

* regenerative latch
* The pair's drains fall far enough to put the pair in triode, so the offset of the
* nmos half reaches the input at a gain of 1.1. It gets 3/0.2 for 7.1 mV.
XLATCHNP SETB RESETB DRAINP VSS sg13_lv_nmos w=3u l=0.2u
XLATCHNN RESETB SETB DRAINN VSS sg13_lv_nmos w=3u l=0.2u
* pmos half reaches the input at a gain of 0.2, so 1 um is enough
XLATCHPP SETB RESETB VDD VDD sg13_lv_pmos w=1u l=0.13u
XLATCHPN RESETB SETB VDD VDD sg13_lv_pmos w=1u l=0.13u

* precharge while SAE is low
* The pair's drains are precharged too, so no charge of the last decision is left.
* small devices; the clock-low phase is 10 ns
XPRESETB SETB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPRERESETB RESETB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XPREDRAINP DRAINP SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPREDRAINN DRAINN SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* decision buffers
* The latch's load on SETB and RESETB changes with the held state and gave 2.7 mV of
* data-dependent offset, so the latch is driven through an inverter on each side.
* trip point near VDD/2, below the loser's dip (0.65 V at slow)
XSETBUFP SET SETB VDD VDD sg13_lv_pmos w=1u l=0.13u
XSETBUFN SET SETB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRESETBUFP RESET RESETB VDD VDD sg13_lv_pmos w=1u l=0.13u
XRESETBUFN RESET RESETB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* set-reset latch of two nor gates
* SET high clears HOLDB, RESET high clears HOLD; both low keeps the last read
* feedback nmos at half the input's width so a decision always overturns the held state
XSETP1 SETSTACK HOLD VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XSETP2 HOLDB SET SETSTACK VDD sg13_lv_pmos w=1.2u l=0.13u
XSETN1 HOLDB SET VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XSETN2 HOLDB HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XRESETP1 RESETSTACK HOLDB VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XRESETP2 HOLD RESET RESETSTACK VDD sg13_lv_pmos w=1.2u l=0.13u
XRESETN1 HOLD RESET VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XRESETN2 HOLD HOLDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* output driver
* one kit input and about 20 fF of wire in under 0.1 ns
XOUTP OUT HOLDB VDD VDD sg13_lv_pmos w=2u l=0.13u
XOUTN OUT HOLDB VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends gibkeysram_sa
