sa offset and decision time
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4
.param dv=0.15
.param split=0.15

vdd vdd 0 {vdd}
vss vss 0 0

* bitlines: 2 kohm into 30 fF, centred half a split below the precharge level
vcm cm 0 {vdd-0.075}
vinp inpsource cm pwl(0 {split/2} 3.5n {split/2} 3.6n {-split/2} 7.5n {-split/2} 7.6n {dv/2})
vinn innsource cm pwl(0 {-split/2} 3.5n {-split/2} 3.6n {split/2} 7.5n {split/2} 7.6n {-dv/2})
rinp inpsource inp 2k
rinn innsource inn 2k
cinp inp vss 30f
cinn inn vss 30f

* three decisions: +split, -split, then dv
vsaesource saesource 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
xsaebuffer sae saesource vdd vss sg13g2_buf_2

xdut inp inn sae out vdd vss gibkeysram_sa

* q pin load
xload loadout out vdd vss sg13g2_inv_1
cwire out vss 20f

.control
set noaskquit
save v(sae) v(out) v(vdd) v(xdut.setb) v(xdut.resetb)

* decision time at a full split
tran 20p 12n
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran saefall when v(sae)=$&half rise=2
meas tran outfall when v(out)=$&half fall=1 td=4.5n
meas tran saerise when v(sae)=$&half rise=3
meas tran outrise when v(out)=$&half rise=1 td=8.5n
meas tran loserdip min v(xdut.resetb) from=9n to=10.9n
let tfall = outfall - saefall
let trise = outrise - saerise
let tsa = tfall
if trise gt tfall
  let tsa = trise
end
if tfall <= 0 or trise <= 0
  let tsa = 1e-6
end
let tsans = tsa * 1e9
let tfallns = tfall * 1e9
let trisens = trise * 1e9
let dipv = loserdip
echo "t_sa_ns = $&tsans"
echo "t_sa_fall_ns = $&tfallns"
echo "t_sa_rise_ns = $&trisens"
echo "loser_min_v = $&dipv"

* bisection on the last split
* every tran opens a new plot, so the search state is kept in shell variables
set halfsupply = $&half
set low = -0.1
set high = 0.1
repeat 13
  let middle = ($low + $high) / 2
  set middlevalue = $&middle
  alterparam dv = $middlevalue
  reset
  tran 20p 12n
  meas tran qend find v(out) at=11.9n
  if qend gt $halfsupply
    set high = $middlevalue
  else
    set low = $middlevalue
  end
end
let offsetmv = ($low + $high) / 2 * 1000
if abs(offsetmv) gt 99
  let offsetmv = 1000
end
echo "sa_offset_mv = $&offsetmv"
.endc
.end
