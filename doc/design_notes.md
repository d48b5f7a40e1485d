# Design notes

Each entry is a failure met while building the macro, with its cause and the fix. Figures name
the run that gave them; every figure here is from the schematic (no layout is drawn yet).

## HOLD had the wrong polarity

The first whole-macro run at typical stopped with "timestep too small" during the power-up race,
with the bitlines floating about 180 mV below VSS. The control block formed HOLD as the inverse of
NAND(not CLR, RDY), which is (not CLR) and RDY, so the bitlines were held low in normal operation
and left floating from power-up until RDY. The falling wordlines then coupled every bitline below
VSS and the access devices pulled the storage nodes negative. HOLD is now buffered from the NAND's
output without inversion, so HOLD is CLR or not RDY.

## Write time from a measure that finds nothing

The write bench first timed each cell with `meas ... trig ... targ`. For a cell that is never
written, the measure fails, and a failed measure that other lines use voids the run instead of
giving a figure above the limit. The crossings are now found from the saved vectors and linearly
interpolated, and a cell that does not complete reads as 10 ns. The wordlines start high under
`uic`, so the wordline time is taken at its first rising crossing, not at its first sample above
half supply. The bench prints the slowest cell's QB at wordline fall beside the time, so a run in
which every sample fails still shows that mismatch acts.

## Read bench stopped in the power-up race

The read row runs on nominal models. Its first version powered the array up through PWR_EN, and
without mismatch every cell sits on its metastable point, so all 256 cells resolve in one step and
the transient stops with "timestep too small". The read bench now starts awake, with a
checkerboard stored by initial conditions (benches/stored_macro.ic, written by
scripts/gen_array.py) and the header's RDY latch set, and writes its own words before reading.

## Retention leakage over the limit

The limit is 300 nA for the array at fast, 1.32 V and 85 C. In retention every cell has one off
pull-down and one off access device with the full supply across them (the bitlines are
precharged), and one off pull-up. At ff and 85 C an sg13_lv_nmos of 0.22/0.13 um leaks 0.44 nA and
one of 0.15/0.13 um leaks 0.53 nA (narrow devices leak more per device than 0.22 um ones), and an
sg13_lv_pmos of 0.15/0.35 um leaks 0.19 nA, about 1.15 nA a cell or 295 nA for the array before
gate and junction leakage. Longer nmos devices leak more (halo), so length does not help the
n-channel devices. Three attempts on the leak bench at fast, two seeds each:

| attempt | pull-up | pull-down | access | i_array_na (worst) |
|---|---|---|---|---|
| 1, the present cell | 0.15/0.35 | 0.22/0.13 | 0.15/0.13 | 351.4 |
| 2 | 0.15/0.5 | 0.22/0.13 | 0.15/0.13 | 333.3 |
| 3 | 0.15/1.0 | 0.22/0.13 | 0.15/0.13 | 321.0 |

The two n-channel devices set a floor near 250 nA on their own, so no sizing of the cell on
sg13_lv reaches 300 nA with precharged bitlines and margin. The cell keeps its present sizes until
the trade table is run, because a longer pull-up also moves read SNM and the power-up response.
The row stays on the pending list with its best figure. The way out is at the architecture level
(bitlines not precharged in retention, or a lowered retention supply), which changes the
operation and so is not taken here.

## Comparisons in the control language

In an ngspice control block, `let y = x > 1` does not compare: the `>` redirects the command's
output into a file named `1`, and `y` is left equal to `x`. `if` and `stop when` take `>` as a
comparison, but every comparison in the benches uses `gt` and `lt` so that one form holds
everywhere.

## Icarus counts bits wrongly

Icarus 13 miscounts `$countones` on an expression, so the harness counts the bits of each streamed
word in a loop.
