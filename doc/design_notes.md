# Design notes

Each entry is a failure met while building the macro, with its cause and the fix. Figures name
the run that gave them. Runs before the CI run of 6636793 simulated the array's schematic, and
that run and later ones its extracted layout, unless an entry says otherwise.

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
`uic`, so the wordline time was taken at its first rising crossing, not at its first sample above
half supply. The bench prints the slowest cell's QB at wordline fall beside the time, so a run in
which every sample fails still shows that mismatch acts.

The first rising crossing was still wrong: with wider access devices a start-up glitch of 10 to
20 ps crossed first on some rows, and every sample read 10 ns, never written. The deck now writes
each row's wordline, Q and QB to a file, and `measure/write.py` starts each write at the first
rising crossing inside the row's own window (4 ns plus 4 ns a row), failing where the wordline is
not low at the window's start or the cell already holds its new value. On samples 1 to 4 at typ,
slow and sf with the old load it gave the same times as the deck's own measure to four decimals.

## Read bench stopped in the power-up race

The read row runs on nominal models. Its first version powered the array up through PWR_EN, and
without mismatch every cell sits on its metastable point, so all 256 cells resolve in one step and
the transient stops with "timestep too small". The read bench now starts awake, with a
checkerboard stored by initial conditions (benches/stored_macro.ic, written by
scripts/gen_array.py) and the header's RDY latch set, and writes its own words before reading.

## Power-up race stopped the transient

The macro, wakeup, powerup and powerup_repeat benches stopped with "timestep too small" during
the power-up, 110 to 160 ns after PWR_EN rose, at some seeds and not others, and after the header
change always where its gate-low detector switches, just before RDY is set. With trapezoidal
integration at the default charge tolerance the control block's clock nodes rang from step to step
(about 30 mV, the slope changing sign every step), and with gear the run stopped with no node
named, or at the bench clock node. At the default charge tolerance (`chgtol` 1e-14) the
truncation control ignores nodes as small as the latch and cell nodes, so long steps went through
regenerative edges unchecked. Each of these settings failed on at least one of the two seeds of the macro run at typical: a
shunt conductance, a larger iteration limit, gear of order 2, a larger gmin, `reltol` 5e-4, KLU,
`chgtol=1e-15`, `chgtol=1e-16` alone with either method, and trapezoidal damping (`xmu` 0.4).
A dump of the last steps before a failure showed the static logic nodes of the header and the
control block (CLAMP, VOK, READY, CKB) alternating by 0.2 to 2 mV from step to step, the ringing of
trapezoidal integration on nodes much faster than the step, while the gate-low detector switched.
Trapezoidal integration with `chgtol=1e-16` and a 0.25 ns maximum step passed both seeds at
typical through the race and the setting of RDY (to 620 ns), and is what the macro, wakeup and
powerup benches use; at 0.5 ns one seed passed and the other stopped. The powerup_repeat bench,
which has no logic co-simulation, passed both seeds at a 1 ns step. The cause inside the
simulator was not isolated, so another seed or corner can still stop there.

## Time reversal reported by the logic co-simulation

The wakeup bench's runs were voided by "Error: time reversal ... in Icarus Shim VPI" near their
end, although every figure was printed. The d_cosim shim prints this when ngspice rejects an analog
step after the Verilog side has advanced by more than one tick, and the harness ran at 1 ps
precision. The sequencer and the harness now use `timescale 1ns/1ns`, so a rejected step of up
to the 1 ns maximum is not reported. The logic now sees the clock edge up to 1 ns late, so the
harness moves A and D 5 to 6 ns after each rising edge.

## Header: late RDY in the first power-up

The first header bench gave RDY 1229 ns after enable in the first power-up and 302 ns in the
second, with VDDA at 98% only 49 ns after enable. The circuit was not at fault: at the default
charge tolerance one 0.8 ns step across the step-done edge left the READY latch at its metastable
point (READY 0.62 V, READY_B 0.58 V), which half disabled the bias and half enabled the gate
clamp. The latch resolved only when read currents disturbed it. The header bench now runs with
`chgtol=1e-16` and a 1 ns maximum step, and agrees within 0.2 ns with a run at 0.1 ns steps.

## Header: slow corner over its budget

With the bench corrected, the first header took 65 ns to step and 534 ns on the plateau at slow
(wake-up 607 ns against the 500 ns budget), and its VDDA detector tripped at 87 to 92% of VDD
because its devices ran at high overdrive. The bias resistor was shortened from 120 um to 60 um,
the step sink raised from four to ten plateau units, and the detector's diode and sense devices
widened to 4 um with the sense sink at two units, so it trips at half the diode current. The
header bench now gives a step of 21.4 ns, a plateau of 292.6 ns and a wake-up of 321.6 ns at slow,
with VOK at 97.2% of VDD.

## Retention current of the header bench

`meas avg` on the header's supply current, which carries the 50 MHz ripple of the bench supply,
was off by up to 20 nA and read negative at typical. The bench now integrates the current over 14
whole ripple periods from crest to crest.

## Retention leakage over the limit (precharged bitlines)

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
The way out was at the architecture level: the bitlines are no longer precharged while idle (see
"Precharged idle bitlines over the retention limit").

## Comparisons in the control language

In an ngspice control block, `let y = x > 1` does not compare: the `>` redirects the command's
output into a file named `1`, and `y` is left equal to `x`. `if` and `stop when` take `>` as a
comparison, but every comparison in the benches uses `gt` and `lt` so that one form holds
everywhere.

## Icarus counts bits wrongly

Icarus 13 miscounts `$countones` on an expression, so the harness counts the bits of each streamed
word in a loop.

## Operating point of the macro bench at the slow corner

The read bench's operating point, computed with the stored data as initial conditions, failed
outright at slow ("Transient op failed, timestep too small"), so that bench now starts from its
initial conditions (`uic`); it then read without error at all five corners.

In the first whole CI run, both macro runs at slow (ss, 1.08 V, -40 C) were still in ngspice's
dynamic gmin stepping for the operating point after 50 minutes, while the other corners had
finished theirs in a few minutes, and the powerup bench's operating point failed outright at
several points ("Transient op failed ... trouble with node xh.xclock.net1"). Every state of the
macro is set while PWR_EN is low at the start (the clear, the RDY latch reset and the sequencer's
reset), so the macro, wakeup and powerup benches now start from zero (`uic`). With it, the wakeup
bench ran both slow seeds to the end (t_wake 274.0 and 276.9 ns) and the powerup bench both typical
seeds at 85 C and 1.32 V, where one of them had stopped in the first CI run.

## Run time of the harness benches

The macro bench ran about 65 minutes a run in the first CI run, eight times its 8 minute budget,
and the whole CI did not finish within two hours. A profile of the typical run (ngspice's rusage,
first 1 to 1.5 us of the macro deck, one core each, two or three runs sharing the machine):

- The circuit has 8923 equations. Device evaluation (matrix load) takes 82% of the time, about
  13 ms per Newton iteration, nearly all of it the 2100 PSP transistors, 1536 of them in the array.
  A timepoint takes 3.4 iterations; about a fifth of the timepoints are rejected by the truncation
  check, none by the iteration limit (`itl4=40` gave the same counts).
- After each clock edge of an access cycle the step stays at 10 to 20 ps for about 1.5 ns, about
  100 timepoints an edge and 220 a cycle; a cycle with the array off takes about 90. The 0.25 ns
  step cap adds about 50 a cycle. The whole run is about 255 cycles (two power-ups with the minimum
  off time and a 32-word stream each, and 128 accesses), about 50000 timepoints, 55 to 65 minutes.

Tried against the step count, on the first microsecond of the typical deck (first power-up race
and 20 stream cycles):

| setting | result |
|---|---|
| `reltol=2e-3`, with 1 ns and 2 ns maximum steps | stopped in the power-up race, both seeds |
| trapezoidal at the default charge tolerance | stopped at 466 ns: the cell nodes crossed the race in 1 ns steps, their charge being below the `chgtol` floor |
| gear, with `chgtol=1e-16` or with `reltol=1e-4` | stopped at 421 and 482 ns |
| `cshunt` of 1e-17 and 1e-16 F, trapezoidal and gear | stopped at 432 to 471 ns |
| `newtrunc`, trapezoidal and gear | stopped at 469 and 422 ns |
| a sine bench clock, so that the clock has no breakpoints | stopped at 487 ns |
| `reltol=3e-3` | stopped at 473 ns |
| no step cap (maximum step 1 ns), `chgtol=1e-16` | both typical seeds through the first race; seed 2 took 419 s, against 498 s with the cap |

Options set at a stop do not take effect when the run resumes (checked on an RC deck), so the
tolerances cannot be tightened around the power-up alone. The macro bench now runs without the
step cap, which saves about a fifth of its timepoints and cost typical seed 1 in the second race
(see the findings of the CI run of 2f69076). The powerup bench without the cap stopped at
seed 1 with "trouble with node xh.xmacro.xheader.en_b" as RDY rose, so the powerup and wakeup
benches keep it. The wakeup bench now stops three clock periods after RDY rises instead of running
the sequencer's first stream (1.7 us), and the powerup bench raises PWR_EN at 20 ns instead of
50 ns.

Ten macro runs (five corners, two seeds, as the function rows lock them) take about 600 core
minutes, so the CI cannot finish in 60 minutes on eight cores with this simulator and these
models, whatever the rest costs. `make test` runs ten jobs at once so that all ten macro runs start
together.

## Findings of the first whole CI run, not yet mended

The macro bench met its function at typical (0 errors on both seeds, about 5.27 us simulated),
at sf (both seeds) and at fs seed 1. At fast seed 2 it gave 610 wrong bits (496 read and 114
streamed bits), while the read bench at fast had read its short pattern without error; the cause
is not found yet. The same runs print repeat_flips, the bits that differ between the first
power-up after reset and the second after the inverse checkerboard was stored and cleared: 19 and
9 at typical, 15 and 13 at sf, 0 at fast seed 2 and fs seed 1. The powerup_repeat bench, whose two
power-ups are driven alike from a source, differs in 0 and 1 bits, so the difference in the macro
bench may come from the stored data surviving the clear or from the conditions of the two
power-ups (clock phase at the PWR_EN rise, the state of the control block). Both stand on the
pending list.

## Findings of the CI run of 2f69076

The whole CI took 78 minutes (ten jobs on eight cores), the spec group 4509 s of it.

- The macro bench, now without the step cap, stopped with "timestep too small ... cause
  unrecorded" in six of ten runs, always in a power-up race: typ seed 1 at 4385 ns and sf seed 2
  at 4365 ns in the second power-up, sf seed 1, fs seed 2 and both slow runs in the first
  (504 to 679 ns). In the sf seed 1 run, dumped to its end, the steps had grown to 0.4 to 0.6 ns
  while cell nodes moved 0.1 V a step, with a few millivolts of overshoot, and the clock, RDY and
  READY nodes alternated in sign around 0 V from step to step. So `chgtol=1e-16` alone does not
  hold the step small enough through the race, and the function at typical, met in the first CI
  run with the cap, is not met in this one.
- The powerup bench (with the cap) stopped in 10 of 40 runs, 126 to 193 ns into the run, on the
  clock buffer's nodes (clk, xh.xclock.net1) or the header's EN_B: static, strongly driven nodes,
  where trapezoidal integration rings. The 30 runs that finished flip at most 10.547%.
- The wakeup bench met the limit at typ, slow, sf and fs (worst 276.9 ns at slow) and stopped at
  fast in both runs at 503 and 505 ns, just after VOK rose.

A fix has to make the power-up race numerically sound rather than trade one setting for another:
the next candidates are a damped integration on the stiff logic nodes (trapezoidal with `xmu`
below 0.5 was tried only at typical, before the start from zero) and a short step only while the
array is powering, for example from breakpoints that the logic raises between PWR_EN rising and
RDY.

## Reads at the fast corner took the next word

In the macro runs at fast (both seeds), every host read returned the other checkerboard word,
while the read bench at fast read its pattern without error (t_access 0.822 ns). The data of the
CI run of 2f69076 showed a shift by one word: at fast the key stream differed from the cell nodes
in 133 and 114 bits as streamed, and in 0 of 248 bits when each streamed word was set against the
cells of the next address. The logic in the co-simulation keeps whole-nanosecond time (see "Time
reversal reported by the logic co-simulation"), so a Q edge less than 1 ns after the CLK edge
reached it in the same tick as that edge, and the flops that sample Q at that edge (the harness's
read check and the sequencer's key capture) took the new word instead of the old one. In silicon
the sampling flop's hold keeps the old word, since Q changes 0.8 ns after CLK. The Q bits now
enter the logic through their own bridge with a 2 ns delay (benches/harness_digital.spice), so a
Q edge always arrives in a later tick than the CLK edge that launched it, and still 16 ns before
the edge that samples it at the slowest access (1.9 ns).

## The checkerboard was column stripes

With A[0] choosing the column of each pair, 0x55 at even and 0xAA at odd addresses wrote the same
data into every row, so a fault on A1 to A4 would have read back right. The macro bench now writes
0xFF where A1 xor A0 is 1 and 0x00 elsewhere, so every cell differs from its four neighbours, then
the inverse, and reads each back at all 32 addresses. After each write pass the harness raises a
mark, and the deck takes every cell's split at the mark's fall; the post script counts as errors
the cells that differ from the pattern or are split by less than half the supply, beside the read
and stream errors.

## Macro bench: one power-up, from an awake start

The macro bench first ran from reset: a first power-up and key stream, 128 host accesses, a sleep
and a second power-up and stream, about 5.3 us and 49000 timepoints. The first power-up and
stream took about a fifth of the timepoints and repeated what the wake-up bench and the demo
show. The bench now starts awake, as the read bench does: the array powered with a checkerboard
stored by initial conditions, the header's RDY latch set, and the harness (built with
AWAKE_START) setting the sequencer's registers to pass the host through. The first write pass
inverts every stored cell, and the one power-up, after the sleep, follows stored data. A scratch run
at typical seed 1 (the working tree just before 1a53304) ended after 4.05 us and 37192
timepoints with 0 errors, against 48887 timepoints for the whole run of the CI run of e538135.

The first awake run cleared half the array in its first nanoseconds. The logic's outputs start
low and take their first values about 2 ns into the run, so PWR_EN fell for 2 ns, the header
reset its RDY latch and cleared the array, and the cells raced again with the wordlines down.
A kit OR gate in the deck now holds PWR_EN high for the first 5 ns, and the header's enable node
starts high with the rest of its initial conditions.

The key-stream check of the second power-up against a first one (repeat_flips) went with the
first power-up; the clear is shown by the powerup_repeat bench.

## Header: slow detector edges into the RDY latch

The gate-low detector (a plain inverter with a 0.15/2 um pull-up, then two inverters) and the
VDDA detector (a current comparator on SENSE, then two inverters) fed the set of the READY latch
from inputs that move slowly by design, so the first stage of each sat in its high-gain region
through the trip. VOK fell again when the bias stopped at READY, and STEP_SEEN fell when the step
latch cut the replica, so each switched twice per power-up. Each detector now has positive
feedback that holds its output until PWR_EN falls: GATE_DOWN and DET have a keeper of two
0.3/0.13 p-channel devices in series (one gated by EN_B), and VOK is a latch of two NOR gates set
by SENSE. The gate-low detector trips at 0.30 to 0.45 V of GATE and releases 0.22 to 0.26 V
higher. The header bench (schematic, nominal models, five corners) shows one transition of
STEP_SEEN, GATE_LOW, VOK and RDY in each power-up and in the power-down, at 20, 50 and 80% of
the supply, with 20-80% edges of 0.04 to 0.58 ns, and the minimum PWR_EN low time met at every
corner (clear done in 3.9 to 6.9 ns of the 320 ns).

The first fix held SENSE at VDD with a keeper, and the header's retention current at fast rose by
16 nA (437.0 to 453.2 nA in the header bench), because the off two-unit sink then had the whole
supply across it. With VOK latched, SENSE drops at READY as before: 431.0 nA.

At the default truncation tolerance the old header's READY latch went from 0 to 0.93 V within one
0.18 ns step at fast while its SET input stayed within 3 mV of VSS, which is where the powerup
runs at fast had stopped; with `trtol=1` the same header sets RDY 0.24 to 0.48 ns after its
inputs. So that part of the finding was the integration jumping a bistable latch. The header
bench now uses `trtol=1`: with the new VOK latch the fs corner stopped at 256 ns, 9 ns after VOK
rose, and `trtol=1` (25% more timepoints) or a 0.5 ns maximum step each carried it. That is
another trajectory, not a proven cure.

## Retention run: step guard

The 1 ms retention run (`make retention`) holds its step to 1 ns through the power-up with a
pulse source that nothing uses, then allows 10 us steps. A pulse of zero width placed no
breakpoints in ngspice 45, and the power-up went through in about 250 steps; the guard now has
1 ns edges and a 1 ns width. At fast and fs (1.32 V, 85 C, extracted array) the gate stayed
within 0.20 and 0.03 mV of VSS and RDY at 100% of VDD over the whole millisecond.

## Precharged idle bitlines over the retention limit

The precharge ran in every CLK low phase, so in retention every cell had the whole supply across
one access device (359.0 and 352.1 nA at fast in the CI run of 6636793). The precharge gate is
now a three-input NAND of the inverted clock, not-HOLD and CE through the open input latch, so
the bitlines are precharged only in the low phase ahead of an access and float when idle. The
leak bench now holds the array as the macro leaves it when idle (precharge, HOLD and write drivers
off, wordlines low, column 0 of each pair selected) and starts the bitlines at VDD, as a read
leaves them. Over 400 us they settle between 0.05 and 0.54 V at fast, moving by less than
1e-6 mV over the last 90 us, and the array takes 274.0 and 276.4 nA (two seeds).

The leak bench at fast seed 2 first stopped at its initial timepoint ("timestep too small") once
the bitlines started at VDD under uic, with a 10 ns print step; a 100 ps print step carried it.

## The sampled RDY outlived RDY

The control block's three RDY sampling latches changed state only on CLK edges. With the clock
stopped high across a sleep and CE high, the first edge after PWR_EN rose opened a wordline in the
power-up race (1.22 V in the guard bench with the old control block), and a power-down in
mid-write left WEN high for 8.3 ns while CLR held every wordline high. The latches are now cleared
while HOLD is set, and WEN is gated by HOLD, so the guard benches read a wordline under 0.6 mV in
the race and WEN off 0.3 to 0.7 ns after PWR_EN falls. While HOLD is set the first clock stage
(now a NOR of CLK and HOLD) holds the internal clock still.

The first guard decks took their thresholds from `v(pwr_en)[0]`, which is 0 under uic, so every
threshold was 0; they now take the supply from `.csparam`. With the powerup_repeat bench's
settings (1 ns maximum step) the clock-stopped guard stopped at both typical seeds on the clock
buffer's node; the wakeup bench's 0.25 ns cap carried them.

## The replica was not a copy of the cell

The replica bitline's stacks were 0.20/0.15 um against the cell's 0.15/0.13 um access devices.
They are now copies of the cell's read path (0.15/0.13 access, 0.22/0.13 pull-down), with 13
loads of the cell's access size, and the replica bitline is precharged whenever the replica
wordline is low, so the detector input never floats while the array is idle. The read bench's
split at SAE went from 202.3 to 254.3 mV to 237.7 to 290.5 mV over the five corners.

## Setup and hold search stopped at a source corner

The first setup and hold bench (20 ns clock, trapezoidal integration, 10 ps step cap) stopped at
typical where all fifteen inputs switched together 125 ps before the clock edge, and the control
language carried on and wrote results from failed measures. The bench now uses gear with a 20 ps
step cap and a 10 ns clock, writes "stopped in trial N" in place of results when a transient ends
early, and presets every measure out of range, so the table step fails instead. With a 2.9 ps
bracket the final check at the passing end failed in 16 of 60 searches, because the CLK pin edge
moves by up to 3 ps between trials; the final trial now runs 10 ps beyond the passing end and
the figure is timed in that trial.

## Array layout: dummy devices that LVS keeps

The array is drawn inside a ring of dummy cells (`layout/gibkeysram_array.py`), so that the
outer real cells see the same neighbours as the inner ones. The first layout tied every dummy
node to VSS and expected the comparison to drop the dummies as shorted devices. It kept 18
n-channel and one p-channel device group more than the schematic: a device is dropped only when
its drain, gate and source are on one net. The dummy columns' access gates sit on the real
wordlines, and a dummy row shares the supply head of its p-channel column with the real row
beside it (the rows are stepped, not mirrored), so its pull-up has its source on VDDA whatever
the dummy's nodes are tied to. The dummy row's nodes are now tied so that only that pull-up can
conduct (node q on VSS, qb on VDDA, the pull-up held off), and the schematic
(`scripts/gen_array.py`) lists every dummy device that the layout keeps: four access gates on
each wordline and five devices in each of the 32 dummy-row cells. The off pull-ups add about
6 nA to the array's leakage at fast.

## Array layout: n-well of the dummy columns

The dummy columns first had their n-well on VSS with everything else in them. Two n-wells on
different nets need 1.8 um of p-well between them (NW.b1), against 1.5 um between the column
wells here. Every column well is now on VDDA through the tie rows, and the dummy cells' pull-up
sources are moved from the VDDA line to the VSS landing beside them.

## Array layout: metal1 rules that only the whole deck checks

The layout was first run through the kit's main deck alone, in deep mode, and came out clean.
signoff also runs the kit's maximal deck, which found 852 Metal1 shapes under the 0.09 um2
minimum area (M1.d): the supply landings shared by two rows, the bitline landings and the well
tie landings. They are now 0.43 um wide or 0.24 um tall. The link in the dummy columns between
the VSS landing and the supply landing first came 0.16 um from the storage-node strap of the cell
below (M1.b); it is 0.18 um tall instead of 0.21 um.

## Cell nodes of the extracted array in the harness benches

With the array's layout in `signoff/gibkeysram.toml`, every bench simulates the extracted array,
whose nets are flat (node q of `xbit_3_4` is `xbit_3_4_q`). signoff renames probes to the flat
names only for a cell instanced at the top of a deck, like `xarray` in the leak bench. In the
harness the array is `xh.xmacro.xarray`, two levels down, and its probes and initial conditions
were left as written, so the first powerup_repeat runs stopped on "IC on non-existent node"
and ".ic syntax error". The generated files that name cell nodes inside the harness
(`benches/stored_macro.ic`, `benches/cell_split.inc`) spell the flat names, and the loops of the
harness benches read each cell's split from `cell_split.inc` instead of building node names.

## Run time of the benches with the extracted array

The first harness runs on the extracted array took about 60% longer than on the schematic. A
300 ns piece of the powerup_repeat deck at typical, seed 1, run alone with ngspice's rusage, gave
the same 1548 accepted timepoints and 5990 iterations on both netlists, so the step control was
not the cause:

| array netlist | LU fill-in | matrix load | LU factor | total |
|---|---|---|---|---|
| schematic | 7642 | 102.7 s | 11.1 s | 126.5 s |
| extracted by Magic | 30460 | 117.6 s | 59.7 s | 197.7 s |
| extracted, shorted dummies removed (test only) | - | - | - | 186.0 s |
| extracted, couplings between unjoined nets split to VSS | 5086 | 122.1 s | 14.1 s | 152.1 s |

The extraction couples every storage node to its neighbours' nodes and to the bitlines and
wordlines of the rows and columns beside it. No device joins those nets, so the capacitors add a
two-dimensional mesh to the matrix and the factorisation takes five times as long. KLU orders
that matrix better (factor 14.4 s) but evaluated the OSDI devices more slowly, and the read bench
at typical took more than twice as long with it, so it is not used. The macro's benches now
simulate the extraction with each capacitor between two nets that no device joins split to
VSS on both sides (`scripts/lump_couplings.py`, 3486 capacitors and 148.5 fF of 6351 and
828 fF). Every net keeps its total capacitance, and every capacitor between nets that a device
joins, such as a storage node and its own bitline and wordline, is kept. What is lost is the
coupling of a storage node to the neighbouring cells' nodes (at most 0.029 fF a pair) and to
other cells' bitlines and wordlines; the array's own configuration simulates Magic's netlist
unchanged. The remaining 20% over the schematic is the load of the 408 dummy devices and of the
capacitors.

With Magic's netlist the read bench at slow stopped at 201.7 ns ("timestep too small" on the
clock buffer's node, as listed in the tool notes of the kit), and with the coupling split to VSS
it read through at all five corners (1.894 ns at slow). That is another trajectory, not a cure
for the stops.

## Findings of the CI run of 6636793

The first whole CI run with the drawn array took 107.5 minutes on eight cores, and both
configurations ended SIGNOFF OPEN. On the extracted array:

- The macro bench met its function at typical on both seeds (0 errors), so function_typ is met,
  and at fs seed 2. Both sf runs (518 and 504 ns) and both slow runs (687 and 689 ns) stopped
  in the first power-up race, and fs seed 1 in the second (4453 ns). Both fast runs read the
  other checkerboard word on every read (607 and 623 wrong bits), as before.
- The wakeup bench ran at every corner, both fast runs included, worst 290.0 ns at slow.
- The powerup bench stopped in 8 of 40 runs between 159 and 266 ns, typical seed 2 at all four
  points among them; the 32 others flip at most 10.547%.
- powerup_repeat gave 0% on both typical seeds, where the schematic had one cell at seed 2.
- The whole macro runs took 98 to 103 minutes each, ten sharing eight cores.

Each of these moved with the change of trajectory that the extraction brought, so a stop that
went away is not a cure.

The drawn array's own leakage bench was also run once at the crossings of the ranges, two seeds
each, outside CI: 315.2 and 321.6 nA at fast and 85 C with 1.08 V, and 0.585 and 0.587 nA at
slow and -40 C with 1.32 V. The fast figure is over the 300 nA limit for the same reason as at
1.32 V, the precharged bitlines.

## Crossings of the ranges

`make crossings` runs the shortest bench of each block once at two corners defined in
signoff/gibkeysram.toml with the kit's passives against its transistors:
cross_slow_cold (ss, 1.32 V, -40 C, resistors and capacitors at bcs) and cross_fast_hot (ff,
1.08 V, 85 C, at wcs). Runs of 1a53304 (the same commands), extracted array, two mismatch seeds
for leak and four for snm and write; read on nominal models and the header on its schematic.

| bench | cross_slow_cold | cross_fast_hot |
|---|---|---|
| snm at 1.08 V, worst of 4 samples | 193.0 mV | 74.5 mV |
| write, worst of 4 samples | 0.263 ns | 0.319 ns |
| leak | 0.572 and 0.574 nA | 245.2 and 247.1 nA |
| read (nominal) | 1.130 ns, 319.9 mV split, 0 errors | 1.192 ns, 249.8 mV split, 0 errors |
| header: wake-up, detector edges, clear | 157.6 ns, one edge each, 4.2 ns | 188.9 ns, one edge each, 5.5 ns |

Every block works and meets its rows there. The header's bias resistor at bcs against slow
devices and at wcs against fast ones moves the wake-up by less than the corners themselves do.
The harness benches (wakeup, powerup, macro) were not run at the crossings.

## Convergence of the power-up response

`make convergence` runs the powerup bench and benches/powerup_reference.sp (the same draw and
point with `reltol=1e-4` and a 50 ps step cap) at typ, slow and fast, 85 C and 1.32 V, two seeds,
and counts the cells whose sign differs between the bench's first analysis and the reference.
Runs of 372d501, where the bench still had the default `reltol=1e-3`, the two seeds in each
cell of the table:

| attempt | setting against the reference | typ | slow | fast |
|---|---|---|---|---|
| 1 | `reltol=1e-3`, 0.25 ns cap (the bench until then) | 3, 2 | 2, 1 | 1, 3 |
| 2 | `reltol=1e-3`, 0.1 ns cap | 2, 2 | not run | 1, 3 |
| 3 | `reltol=1e-4`, 0.25 ns cap | 0, 0 | 0, 0 | 0, 0 |
| 4 | `reltol=1e-4`, no cap below the 1 ns print step | 0, 0 | 0, 0 | 0, 0 |
| 5 | `reltol=5e-4`, 0.25 ns cap (the bench now) | 0, 0 | 1, 1 | 0, 1 |

A smaller step cap alone did not bring the response within 2 cells of the reference, and the
relative tolerance did. At `reltol=1e-4` a whole powerup run at slow took 452 to 469 s against
247 to 251 s at the default, about 1.85 times as long, which the CI's time cannot carry over 40
runs. At `reltol=5e-4` one analysis took 80 to 124 s over the three corners, about what it took
at the default, and every response stayed within 1 cell of the reference, so the powerup bench
now runs at `reltol=5e-4` with its 0.25 ns cap. The powerup_repeat bench keeps its settings, which
were not set against a reference. Every run of these completed. Attempts 3 (slow), 4 and 5 ran
on the bench file as changed after 372d501, with the same circuit; the run times come from six
to nine runs sharing the machine.

## Findings of the CI run of c62908a (macro bench)

Read while the run was still going, from its run folders; the rest of the run is not recorded
here. The array's own configuration ended SIGNOFF PASS. The macro runs at typ (both seeds), fs
(both) and fast seed 1 ended with 0 errors. The first 8 of the 40 powerup runs all completed,
with at most 3.906% flips, and the eight wakeup runs that had ended all completed (worst 431.1 ns at
slow); the powerup_flip row was taken off the pending list on that evidence, before the other
32 runs had ended. Every macro run that reached its reads
read all 64 words without error, the fast ones included, so the 2 ns Q bridge mends the fast
reads. Five of the ten macro runs stopped with "timestep too small": both sf runs (3065 and
3295 ns) and both slow runs (3236 and 3282 ns) in the power-up race after the sleep, and fast
seed 2 at 2015 ns, at the end of the second write pass, where the harness's mark rises. Four of
the five stops follow a d_cosim message "XSPICE time is behind vtime": ngspice rejected an analog
step after the logic had already advanced to the next whole nanosecond, and every retry from
there failed. The stops of the macro bench are therefore tied to the co-simulation's time steps
as well as to the race, which the powerup bench, driven by sources, does not have. The ten
macro runs shared eight cores with each other for their first 80 minutes, and each took about
1.5 times as long as a run with fewer neighbours; a CI in which every run completes is
estimated at more than 120 minutes from these rates.

All 40 powerup runs of that CI run completed, at most 7.422% flips, so powerup_flip is met
there. The powerup_repeat bench at typical seed 1 stopped at 335.7 ns ("timestep too small" on
the clock buffer's node) with its 1 ns step cap and the default relative tolerance, so the
project row powerup_clear is on the pending list until that bench is set like the powerup bench.

## Harness stops: the logic's own delays

Cause: the harness's host model moved A and D, and the mark, by `#5` after a clock edge, so the
logic produced outputs on its own time, ahead of the analog time. d_cosim then cuts the analog
step back to that output; when the analog step was rejected after the logic had advanced, d_cosim
reported "XSPICE time is behind vtime" and its recovery set breakpoints a fraction of the gap
apart. In the CI run of c62908a those messages fell at 755.0, 3435.0 and 3455.0 ns (quarter-cycle
events), and fast seed 2 stopped at exactly 2015.000 ns, a quarter-cycle event, with its step at
1.25e-21 s.

Fix: the logic never acts on a delay of its own. A digital delay in ngspice (d_buffer, 5 ns from
the bridged CLK, benches/harness_digital.spice) gives the logic a QUARTER input, and every
quarter-cycle change waits for its edge (benches/harness_top.sv). Every output of the logic now
follows an input event at the analog time. On the first 200 ns of the macro bench at typ this
cost no timepoints (1071 and 1068 against 1071 and 1072, at the tolerances below), and no
"behind vtime" message came in any run since.

## Harness stops: the power-up race

The wakeup bench at slow and sf, two seeds each (four runs a line), from reset through the race
to the first streamed word, with the quarter-cycle fix. The race takes its steps from a step
limiter (benches/harness.spice, gibkeysram_race_steps): a triangle oscillator whose corners are
temporary breakpoints, fast from PWR_EN's rise to RDY and at 1 kHz otherwise.

| tolerances | steps through the race | runs complete |
|---|---|---|
| `chgtol=1e-15 reltol=2e-3` | 1 ns (no limiter) | 0 of 4 |
| `chgtol=1e-15 reltol=2e-3` | 0.47 ns (limiter at 2 GHz) | 0 of 4 |
| `chgtol=1e-15 reltol=2e-3` | 0.25 ns | 0 of 4 |
| `chgtol=1e-15` | 0.25 ns | 0 of 4 |
| `chgtol=1e-15 reltol=2e-3 xmu=0.4` | 0.25 ns | 0 of 4, and 0 of 2 at typ |
| `chgtol=1e-16 reltol=2e-3` | 0.25 ns | 2 of 4 |
| `chgtol=1e-15 reltol=2e-3` | 0.1 ns | 3 of 4 |
| `chgtol=1e-15 reltol=2e-3` | 0.05 ns | 3 of 4, and 2 of 2 at typ |
| `chgtol=1e-15 reltol=2e-3` | 0.25 ns cap on the whole run | 1 of 1 that ended (sf seed 1) |
| `chgtol=1e-16` (the wakeup bench's) | 0.25 ns | 4 of 4 (350.9, 351.1, 431.2, 431.0 ns) |

At loose tolerances the stops fell at nearly the same time for both seeds of a corner (typ
478 ns, sf 505 to 515 ns, slow 563 ns, PWR_EN rising at 411 ns), in the header's plateau, so they
follow the header's trajectory rather than the cells' draw. The one stop with 0.05 ns steps (sf
seed 1, 771 ns) came after RDY, where the limiter is off, in the first access. A smaller step
alone does not carry the race at loose tolerances; the tight charge tolerance does.

The wakeup and powerup_repeat benches now take 0.25 ns steps through the race only, at their
own tolerances, in place of a 0.25 ns cap on the whole run. The limiter's rate was first set at
2 GHz on the assumption of one breakpoint a half period; on an RC deck 2 GHz gave one step each
0.47 ns and 4 GHz one each 0.24 ns, so the rate is 4 GHz.

## Run time of the macro bench: tolerances

The first 200 ns of the macro bench at typ (awake start, ten accesses), ngspice's rusage, two
seeds, eight to twelve runs sharing the machine:

| setting | timepoints |
|---|---|
| `chgtol=1e-16` (the bench until now) | 2053, 2094 |
| `reltol=2e-3` | 1550, 1529 |
| `chgtol=1e-15` | 1437, 1439 |
| `xtrtol=14` (ngspice sets trtol to xtrtol with XSPICE devices, so `trtol` alone did nothing) | 1551, 1528 |
| `xtrtol=14 reltol=2e-3` | 1275, 1235 |
| `chgtol=1e-15 reltol=2e-3` | 1071, 1072 |
| the same with the d_cosim delay at 100 ps | 984, 986 |
| the same with a 0.25 ns cap | 1700, 1684 |
| `chgtol=1e-15 reltol=2e-3 xtrtol=14 klu` | 898, 864 |
| `chgtol=1e-14 reltol=3e-3 xtrtol=14 klu` | 636 (stopped at 191 ns), 640 |
| gear | 3044, 3064 |
| `abstol=1e-10 vntol=1e-5` | 2082, 2052 |
| `xmu=0.4` | 2028, 2091 |

Device evaluation is 85% of the time (163.6 of 191.9 s) and the matrix factorisation 9%; KLU
gives the same timepoints and 8 to 9% less time (four runs against four at typ and slow). With
eight runs at once a Newton iteration took about 24 ms against 13 ms with two or three, so the
eight cores share the memory that the 2100 PSP instances read on every iteration, and the CI's
throughput is set by the sum of timepoints more than by the number of jobs.

The powerup bench with KLU added, against the references of `make convergence` (85 C, 1.32 V,
two seeds): typ 0 and 0, slow 1 and 1, fast 0 and 1 differing cells, the same counts as without
it (attempt 5 of the convergence table).

The macro bench now runs at `chgtol=1e-15 reltol=2e-3` with KLU and 0.05 ns race steps. Scratch
run val1 of that bench, all ten runs of the function rows at once with two to four other runs
beside them: typ, fast and fs (both seeds) and sf seed 2 ended with 0 errors, 48 to 52 minutes a
run at fast and fs; slow seed 1 stopped with "timestep too small" at 2331.6 ns, in the second
read pass. sf seed 1 and slow seed 2 read and streamed without error but their write passes
counted 512 errors: MARK's kit buffer starts from zero and crossed half the supply downward at
12 and 17 ps, so the search for the first write pass's mark took that instant. The searches now
start at 20 ns; the cell states at the right instants were not rerun. The
simulation is deterministic, so the CI repeats the stop at slow seed 1, and the row function_all
stays on the pending list with it.

powerup_repeat with 0.25 ns race steps, `reltol=5e-4` and a stop at RDY (scratch run val_rep2,
typ, two seeds, twelve runs sharing the machine): 0% flips on both seeds, RDY 487.1 to 487.9 ns,
about 22 minutes a run. With the 0.25 ns steps but running to 700 ns both runs passed the
30 minute time-out of the bench in the run before (val_rep), so the bench now stops at RDY and
has 60 minutes.

## The CI run of 4f4cee2

A whole `.ci/run` from a clean clone with an empty HOME: exit 0, the array's configuration
SIGNOFF PASS and the macro's SIGNOFF OPEN (every failing row on the pending list), 5605 s wall
time. Every harness run completed except the macro at slow seed 1, which stopped at 2331.6 ns
as in the scratch run before it: the macro's other nine runs ended with 0 errors (sf seed 1 and
slow seed 2 included, with the mark search starting at 20 ns), all ten wakeup runs (worst
431.2 ns at slow), all 40 powerup runs (at most 7.422% flips) and both powerup_repeat runs (0%).
The ten macro runs took 36.8 to 50.1 minutes each with ten jobs on eight cores, against 87 to
93 minutes in the CI run of c62908a; the whole run still missed the 90 minute aim by 3.4 minutes,
with the macro at slow seed 1 ending early.

## Harness stops: a read at the slow corner

The macro run at slow seed 1 stopped with "timestep too small" at 2331.6 ns, 1.6 ns after a
rising edge in the second read pass, in the CI run of 4f4cee2 and in the scratch run before it.
The attempts on the function rows, each over the macro bench's runs:

| attempt | setting | result |
|---|---|---|
| 1, CI run of c62908a | `chgtol=1e-16`, default relative tolerance, 1 ns steps | 5 of 10 runs stopped (four in the race after the sleep, one at a quarter-cycle event) |
| 2, CI run of 4f4cee2 | `chgtol=1e-15 reltol=2e-3`, KLU, 0.05 ns race steps, quarter-cycle events from a digital delay | 1 of 10 stopped (slow seed 1, 2331.6 ns) |
| 3, scratch | attempt 2 with `rshunt=1e11` | slow seeds 1 and 2 complete, 0 errors, 33.7 min with six to eight runs on the machine |
| trial, scratch | attempt 3 with `xtrtol=14` | sf seed 2 stopped at 1371.4 ns in the first read pass; the other three were ended before their streams, with 0 read errors so far |
| trial, scratch | a sine bench clock with no breakpoints, first 200 ns at typ | both seeds stopped, at 100.2 and 119.6 ns |

The shunt puts 100 Gohm from every node to ground (about 12 pA a node at 1.2 V). The idle
bitlines float since the precharge moved ahead of each access, and the read bench's stop at slow
was also carried by this shunt, but no run showed which node or device first held NaN, so the
shunt is kept as a measured mend, not as a found cause. The macro bench judges function only, so
no figure of it sees the shunt's current. The powerup, powerup_repeat and wakeup benches keep
their settings, under which every run of the CI run of 4f4cee2 completed. Without the pulse
source's breakpoints the integration order is never reset to one, and the trapezoidal rule then
stopped within a few clock cycles, so the sine clock is out.

## Run time: the tail of the CI run

Signoff runs the rows in the order of the locked limits file and the project's own rows after
them; listing a project file ahead of the locked one in `include` did not change that order on a
scratch configuration. powerup_repeat, behind the only project row, therefore started last in the
CI run of 4f4cee2, at 4318 s, and its two runs ran with nothing beside them for the last 950 s.

A profile of powerup_repeat at typ seed 1 (ngspice's rusage, the first of its two analyses) gave
7283 accepted timepoints: 394 before PWR_EN fell, 2763 over the 320 ns sleep, 4125 through the
race. The clock's edges in the sleep took about 65 timepoints each at this bench's tolerances,
from the kit buffer's transition, not from the source's breakpoints. With the bench clock stopped
across the sleep and started two cycles before PWR_EN rises, and with KLU, the same analysis took
5575 timepoints (907 in the sleep) and 321 s against 438 s. RDY rose at 487.9 and 487.1 ns as
before, and both seeds gave 0% flips (scratch run rep2). The clear is asynchronous (CLR opens every
wordline, HOLD grounds the bitlines and stops the control's clock), so the running clock did not
take part in it.

The demo bench now runs at the macro bench's settings, with the race limiter in place of a step
cap over the whole run. `make demo` on commit 3703463 completed both typical seeds with 0 stream
errors; each run took about 12 CPU minutes with eighteen runs sharing the machine, where typical
seed 1 took 19.5 minutes before. A scratch run with `xtrtol=14` took 11.3 minutes for both seeds with eight
runs on the machine.

## DONE's start-up glitch ended two macro runs at 11 ps

In `make robustness` on commit 3703463 both slow macro runs (seeds 30001 and 30002) ended at
11.3 ps with "condition met: stop when v(done) > 0.6". DONE leaves the logic through a kit buffer
whose nodes all start at zero (uic), so at the slow corner its output rises past 0.6 V before the
first stage has pulled its input up. It is the same start-up glitch that voided the write-pass
search on MARK before. The stops of the macro, demo and wakeup benches now also require the time
to be past 20 ns. ngspice checks a stop condition on each written point and sets no breakpoint
for it, so the guard leaves the trajectory of every other run as it was.

## Robustness of the harness benches

`make robustness` on commit 3703463 (seeds 30001 and 30002 at every corner, `--seed 3`), with the
runs that the start-up glitch of DONE or MARK ended rerun on commit 2e5145c:

| bench | runs | complete | stopped with "timestep too small" |
|---|---|---|---|
| macro | 10 | 10, 0 errors (both slow runs from the rerun) | none |
| wakeup | 10 | 8, worst 491.0 ns (slow) | fs seed 30001 at 485.5 ns and sf seed 30001 at 544.3 ns, both in the race |
| powerup_repeat | 10 | 10, 0% flips at every corner, both stored patterns held in full before the sleep | none |
| powerup | 40 | 40 (rerun whole on commit c6012c8 after the CI run), 1.172 to 8.984% flips, ones 49.219 to 56.641% | none |

The wakeup run at slow seed 30001 had first ended on MARK's glitch before PWR_EN rose; rerun with
the guard it gave 451.2 ns, and its twin at seed 30002 gave 490.979 ns with and without the guard. The two
wakeup stops fall in the race at the bench's own tolerances (`chgtol=1e-16`, 0.25 ns race
steps), under which all ten CI runs of seeds 1 and 2 completed, so the wakeup row stays met on its
locked seeds while a stop on other draws remains possible (pending harness_stops).

On these seeds the powerup bench's worst point is fs at 85 C and 1.08 V (seed 30001, 8.984%),
within the 15% limit and over the 8% stretch, and the enrollment at typ seed 30002 holds 56.641% ones, over
the 55% stretch. The stretch rows are judged on seeds 1 and 2, where the CI run of 3007e97 gave
at most 7.422% and 46.875 to 52.344%.

## The CI run of 3007e97

A whole `.ci/run` from a clean clone with an empty HOME: exit 0, the array's configuration
SIGNOFF PASS and the macro's SIGNOFF OPEN (every failing row on the pending list), 4637 s
(77.3 min) wall time. No run stopped. The ten macro runs ended with 0 errors (worst bitline
split 195.7 mV, one RDY edge each), slow seeds 1 and 2 at 4211.1 and 4211.0 ns as in the scratch
runs, so function_all is met at every corner. All ten wakeup runs (worst 431.2 ns at slow), all 40
powerup runs (at most 7.422% flips, ones 46.875 to 52.344%) and both powerup_repeat runs (0%)
completed with the figures of the CI run of 4f4cee2. powerup_repeat started at 65 minutes and took
10.6 minutes, against 19 minutes before, so the run ended about 13 minutes after the last powerup run
had started.

## Sequencer time-out

With RDY held low (a header that never finishes, a brown-out) the sequencer waited with PWR_EN high
for ever, and no output told the SoC. It now counts RDY_TIMEOUT cycles (128, 2.56 us at 50 MHz,
over twice the 1000 ns wake-up limit) from PWR_EN's rise, then drops PWR_EN and raises fail, which
holds until wake falls. The next wake waits the whole off time again. With RDY in time the outputs
are those of the previous RTL cycle for cycle: both harness builds gave the same outputs, stream
and read logs for RDY at 40, 300, 491, 1000 and 2400 ns, and inside the sequencer bench the old
and new RTL differed only where RDY was stuck.

## Gate runs of the sequencer bench

The kit's cell models have no delays in Icarus, so in a netlist with a clock tree a flop clocked a
delta earlier can race into the next one. One of four synthesised netlists with random clock
buffer depths read a word one edge early. The sequencer bench therefore gives every flip-flop
0.1 ns from clock to output through SDF, after renaming the flops to plain names, because
Icarus 13 skipped a wrong escaped instance name without a message (and ignored the SDF wildcard
instance). Icarus 13 also returned 1 from `$isunknown` on an expression whose bits were all known,
so the port model tests for unknown bits by a reduction.

## Sequencer flow: CE's lead

With CE's output delay at half a period (a stand-in for the precharge lead before it was measured),
the routed sequencer missed setup by 1.061 ns at slow and 0.438 ns at fast, on the ce port alone.
CE is launched at the falling edge, so a budget that ends at that edge cannot be met once the
clock tree (0.36 ns at slow), the flop and the port mux are added. The constraint now carries the
measured lead (see CE's precharge lead). The installed OpenROAD's `report_worst_slack` takes no
`-corner` (STA-0562), so flow/report.tcl reads `worst_slack -corner` for each corner.

## The sequencer's gate netlist in the macro's run

`make gates` on commit 660930c put the routed netlist of the
sequencer's flow (312 cells, kit cell models in Icarus) in place of the RTL in the demo run at
typical, both seeds. Both streamed their 32 words with 0 stream errors, and the keys were equal word
for word to those of the RTL (`make demo` on the same sources): 85 43 f6 d8 ... 4f dc for seed 1 and
2a 81 58 9a ... f1 37 for seed 2. DONE rose 0.6 ns earlier with the gates (1390.34 against 1390.94
and 1390.96 ns), because the kit's cell models bring a 10 ps time precision to the logic where the
RTL harness keeps whole nanoseconds. The sequencer bench on the same netlist gave 0 failures in
11090 checks and no unknown output.

## Power-up model: the decision offset

The model's first decision offset was the difference of the two inverters' trip points at the VDDA
where the cells separate in the block's own ramp. Its sign matched that ramp in only 64 to 77% of
cells, and it predicted 1.1% flips at typical where the powerup bench gives 3.7%. The cause is
that the race is seeded well below the trip point. While the split forms (VDDA 0.25 to 0.45 V at
typical), both nodes sit near a fifth of VDDA, the pull-downs carry almost nothing, and the two
pull-ups charge equal nodes. On seed 1 the race followed the pull-up pair's threshold difference
alone (its sign matched the ramp in 98% of cells, the pull-down pair's in 59%), while the trip
point weighs both pairs by about one half and so followed the pull-down pair, whose mismatch is
twice as large. The bitcell's comment, which gave the pull-down pair most of the decision, was
wrong in the same way and now says so.

The offset is now VT ln(Iq / Iqb), from the two nodes' charging currents with both nodes forced to
the ramp's common level at the VDDA where the median split passes 1% of VDDA. Its sign matches the
ramp in 95.6 to 98.4% of cells over six draws at typical, and the model gives 3.44% at typical
(mean of seeds 1 and 2) and 9.84% at fs. The noise term is the .noise of the same node currents,
referred through the logarithm and integrated up to G / (4 C), the noise bandwidth of the split's
regeneration at that bias. White noise injected into the ramp (scratch runs, seed 1) gave 5.9
flips a run at 25 C against 5.4 to 6.6 predicted with that band, where the split's growth time had
predicted about twice the measured flips. A static offset still misses part of the ramp's change
with temperature: over six draws at typical the model predicts 13.1 flips at 85 C and 1.08 V where
the block's ramp flipped 20 of 384 cells. A bisected dynamic offset (the pull-up shift at which a
cell's outcome turns) follows the ramp by construction, but took 205 s for three points, over the
model's 3 minute budget, so it is not used.

## Planted faults

The bitcell fault (tests/faults/pull_down_long.patch) draws the pull-down pair at the pull-up's
length, 0.22/0.35 um, as when the pull-up lines are copied and only the model and width are
changed. The cell ratio falls from 1.47 to 0.54. Row read_snm catches it: on the faulty cell the
snm bench gave -6.84 and 3.81 mV at fast and 1.08 V (two samples, `signoff sim` on a copy with the
faulty cell), against at least 40 mV. It also moves the model: at typical seed 2 the model gave
23.2% flips (sign agreement 96.9%) against 3.31% for the right cell. At seed 1 the model stopped,
because cell 11 had a node that did not charge at the race's common level, and it exits with an
error rather than print a figure. The sequencer fault (tests/faults/seq_off_done_kept.patch) keeps
the off-done flag across a sleep, so PWR_EN rose again after 3 cycles low. The sequencer bench
counted 13 failures on the RTL and on a synthesised netlist of the patched RTL.

## CE's lead before the CLK rise

The bitlines are precharged only while CLK is low with CE high through the open CE latch, so CE's
setup is the precharge's lead and not the latch's. benches/ce_lead.sp reads with CE rising a swept
lead before the edge in two cases: the first access after RDY with every bitline at VSS, and a
read right after a write of the inverse word to the same columns. `make ce_lead` takes the
shortest lead above which every lead reads without error with at least 150 mV at SAE. With
nominal models, and leads from CE to CLK at the pins, it found 0.532 ns at slow after RDY,
0.433 ns at slow after a write, and 0.377 and 0.327 ns at sf (52 runs, none stopped). From
0.78 ns up the split stays within 7 mV of its value at 9 ns. At the default relative tolerance the
split near the shortest lead read 16 mV above a run with 10 ps steps, and with trapezoidal
integration 18 mV below it, so the bench runs at `reltol=1e-4`, within 2 mV of that run. The
sequencer's constraints take 0.55 ns, which leaves 18 ps over the measured lead, and the sequencer
launches CE half a cycle ahead of the edge.

Found on the way and not mended: after an access with CE low in the next cycle, PRE_B pulses low
for about 0.4 ns at the CLK fall (slow, default tolerance), because the CE latch holds its high
output until CK has fallen while CKN reaches the precharge gate first. In the read after a write
the pulse lifted the written-low bitline to 0.48 V before the lead. It costs a little precharge
energy at the end of every access burst and does not disturb the reads of the bench.

## The CI run of b2d100a

A whole `.ci/run` from a clean clone with an empty HOME: exit 0, both configurations SIGNOFF PASS,
5286 s (88.1 min) wall time. For its first hour a second run of the macro's configuration shared
the machine at the lowest priority (about 2% of a core for each of its ten jobs) and was then
stopped. No run stopped in ngspice. The macro, wakeup, powerup, powerup_repeat and read runs gave
the figures of the CI run of 3007e97 (the wakeup bench now also writes its waveforms for the
datasheet, which left its figures unchanged). The model gave 3.580 and 3.308% at typ against
3.711% from the transistors, the sequencer bench 0 failures in 11090 checks and no unknown output,
and the flow 1.720 ns of setup and 0.125 ns of hold slack with no route violation. The three
planted faults of the configuration were caught (write data swapped by write_2ns, the long
pull-down by read_snm, the kept off-done flag by sequencer_bench). The run took 10.8 minutes more
than that of 3007e97. Its spec group took 4975 s and its faults group 252 s, and powerup_repeat,
which starts last, took 13.5 and 13.8 minutes against 10.6 before.

## The race benches on the schematic array

The powerup bench recorded nothing on the schematic array, because its save, split and
initial-condition lines spelt the extracted array's flat node names (`xbit_R_C_q`), and the
schematic array reached the same nodes as `xbit_R_C.q` inside each bitcell instance. A trade of
cells on the schematic could not run. The schematic array is now typed out flat from the
bitcell's six devices by `scripts/gen_array.py`, which names each cell's storage nodes as the
extraction does, so the generated lines serve both netlists. The bitcell file stays the one
source of the sizes: a stale array fails `make check-generated`, and each variant of
`make trade` gets its own array. The powerup bench at typ (85 C, 1.08 V, two seeds) then ran on
the schematic with every cell resolved.

## Fill exclusion and Magic's extraction

Drawing the kit's no-fill layers of every layer over the array dropped most of Magic's extracted
capacitance (bitline 15.53 to 0.22 fF, wordline 4.96 to 0.63 fF, storage node 0.675 to 0.053 fF),
because the kit's Magic set-up reads each `nofill` layer as an obstruction that takes the place of
the empty space beside the wires, and a full `Activ.nofill` also cut the gates from their wordlines
in LVS. The array now carries NoMetFiller, which excludes every metal fill and which Magic reads as
a comment layer, and the no-fill layers of Metal4 to TopMetal2, which the macro leaves empty. The
extraction is the same file as before. The kit's fill script, run on a test chip around the macro,
put no fill of any layer on it; Activ and GatPoly fill keeps clear by its own spacing to NWell and
GatPoly. A chip that routes over the macro on Metal4 and up and extracts with Magic would meet the
same obstruction.

## Sleep current bench

The first sleep bench stopped the bench clock through a kit AND gate after PWR_EN fell, and both
runs ended with "timestep too small" on the gate's nodes (typ at 124 ns, fast at 56 ns), with the
default charge tolerance and a 1 ns step cap. The clock is not needed: the header sets RDY by
itself, and a sleeping macro sees no clock. With the clock held low, the powerup bench's charge
tolerance (1e-16) and its 0.25 ns step cap, both runs complete.

## Edge cells against inner cells

`make edge_bias` finds, on Magic's netlist of the drawn array with nominal devices, the tilt on one
pull-up's gate at which a cell powers up either way. With every cell nominal the array decides in
a wave from its edges inward, and an inner cell then follows its neighbours instead of deciding on
its own, so the other 250 cells carry a fixed draw of pull-up tilts (sigma 13.58 mV, seed 1), and
each trip is the mean of that draw and its inverse; the fully balanced array agrees within
0.15 mV. The inner cell r7c7 trips at +0.03 mV. The two corner cells that the half turn maps onto
each other trip at exactly -1.469 and +1.469 mV, as the symmetry requires. The largest bias is at
r0c0, +3.81 mV at 25 C and 1.2 V, 0.28 sigma, although its node imbalance to VSS is the smallest
of the cells measured: it also differs to VDDA and to the bitlines. Replaying the header's VDDA
in place of the linear ramp moved the trips by at most 0.06 mV at 25 C and by 5 to 10% at 85 C.
Twelve outcomes at reltol 1e-5 and a 0.1 ns cap, at each trip plus and minus 0.2 mV, agreed with
the bisection. The model's spread in its own unit (9.83 and 9.23 mV of VT ln(Iq/Iqb)) converts to
13.13 mV of pull-up tilt with the 1.378 mV per mV found on one nominal cell.

## The cell against the kit's SRAM cell

`make trade` now puts, beside the chosen cell and its neighbours, the sizes of the kit's own SRAM
bit cell (pull-down and access 0.30/0.13, pull-up 0.15/0.13 um), the kit's widths with this cell's
long pull-up, and this cell with a short pull-up into the schematic array, and runs the powerup
bench on four draws at typ and fs, at (85 C, 1.08 V) and (-40 C, 1.32 V), for five of them. The
tables are in the datasheet (cell trade). The kit's cell flips least (4.30% at worst against 12.50%
for the chosen cell) and leaks 468.6 nA at fast. The kit's widths with the long pull-up flip less
than the chosen cell at every point (8.59% at worst) and leak 298.8 nA, 0.4% under the 300 nA limit
on the schematic. The drawn array leaked 1.7% less than its schematic for the chosen cell (276.4
against 281.1 nA), which is no margin either. The chosen cell stays, as the only one that meets the
binding row with margin. The next candidate is a cell between the two, for example access devices
of 0.22 um with the kit's pull-down, which the trade has not run.

Four of the 72 powerup runs of the trade stopped with "timestep too small", all at -40 C and
1.32 V: the kit's cell at typ, draw 3 (on the header's EN_B at 218 ns), and the cell with the
0.18 um pull-up at typ, draws 2 and 4, and at fs, draw 3 (on the clock buffer's node). The same
draws at a 0.1 ns step cap (benches/powerup.sp with the cap changed, under build/trade) all
completed, and the trade's table takes the 0.1 ns runs of those points. The kit's cell's three
draws that had completed at 0.25 ns gave the same flips at 0.1 ns (4.297, 3.125 and 1.172%), but
the 0.18 um pull-up's five moved by 0 to 6 cells (5.469 against 3.125% at typ, draw 1), so its
powerup figures at 0.25 ns are not shown converged, and the other points of the trade were not
checked against a finer step. The
CI's powerup runs of the chosen cell on the extracted array complete at 0.25 ns. The short
pull-up's powerup runs were not made, for the time they would take.

## The replica bitline's extracted load and a stop of the macro bench

With the replica bitline at the extracted 15.5 fF in place of 10 fF, the read bench read right at
slow and sf with 0.042 and 0.046 ns more access time and 36 and 33 mV more split at SAE. In the CI
run of facb4a1 the macro bench at fast, seed 2, then stopped at 3.057 us ("timestep too small",
no node recorded) after a clean first read pass, where the same run with 10 fF completes. The
change moves SAE and so the whole trajectory of every access, and the stops of the kit's PSP
models depend on that trajectory (tool notes of the kit), so the replica is back at 10 fF until a
setting carries the macro bench through with 15.5 fF. The timing table and the sequencer's
constraints keep their figures from 10 fF.
