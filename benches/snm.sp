gibkeysram read static noise margin
* the butterfly of one cell with WL and both bitlines at VDD; each half is traced with the other
* half's output forced through a 1 mohm link, so both sweeps see one mismatch draw

xcell bl blb wl vdda 0 gibkeysram_bitcell
vdda vdda 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}

* forcing links into the storage nodes
vforce force 0 0
rleft force xcell.qb 1e12
rright force xcell.q 1e12

.dc vforce 0 {vdd} 0.002

.control
alter rleft = 1e-3
run
wrdata vtc_left.txt v(xcell.q)
alter rleft = 1e12
alter rright = 1e-3
run
wrdata vtc_right.txt v(xcell.qb)
.endc
.end
