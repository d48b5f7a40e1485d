# gibkeysram

gibkeysram is a 256-bit single-port SRAM macro for IHP SG13G2 (sg13_lv devices, VDD 1.08 to
1.32 V, -40 to 85 C) in a duty-cycled radio SoC. It is a plain 16 x 16 memory with 8-bit words at
32 addresses, and at every power-up of its array its cells give the device's identity key. The
6T cell is sized between the two pulls of its two jobs: memory wants large, matched devices, and
the power-up fingerprint wants threshold mismatch that beats noise. The array has its own
switched supply (VDDA) behind a PMOS header, so the array can be powered down and cleared between
wake-ups while the periphery stays on VDD.

Every circuit is a hand-written SPICE subcircuit under `cells/` (the array is typed out by
`scripts/gen_array.py`). The sequencer that wakes the macro and streams the key is synthesisable
SystemVerilog in `rtl/`. It runs inside the macro's ngspice run through d_cosim with Icarus.

## Block diagram

```
           +------------------------------ gibkeysram -------------------------------+
 PWR_EN -->| header: PMOS switch, stepped and starved gate ramp, clamp, VDDA          |
           | discharge, clear (CLR) and the RDY latch                                 |--> RDY
           |      | VDDA                                                              |
           |      v                                                                   |
           |  decoder and WL drivers ---WL[15:0]--> 16 x 16 6T array                  |
           |      ^                                   | BL/BLB[15:0]                  |
 CLK ----->|  ctrl: input latches,                    v                               |
 CE, WE -->|  RDY sampling, timing ---PRE_B WEN--> precharge, write drivers,          |
 A[4:0] -->|  with a replica SAE   ---SEL WD HOLD-> bitline hold, 2:1 column mux,     |
 D[7:0] -->|                       ---SAE--------> 8 StrongARM sense amplifiers       |--> Q[7:0]
           +--------------------------------------------------------------------------+

 gibkeysram_seq (rtl/gibkeysram_seq.sv): raises PWR_EN, synchronises RDY in two flops, waits a
 settle count, reads words 0 to 31 and streams the 256 bits, then passes the host's requests.
```

## Ports

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V; the periphery is on VDD, the array on the switched VDDA |
| CLK | in | 50 MHz nominal; an access starts at the rising edge |
| CE, WE | in | access and write enable, latched at CLK rise |
| A[4:0] | in | A[4:1] row, A[0] column of each 2:1 pair, latched at CLK rise |
| D[7:0] | in | write data, latched at CLK rise |
| Q[7:0] | out | read data, held until the next read |
| PWR_EN | in | 1 powers the array, 0 switches it off and clears every cell |
| RDY | out | array powered and settled; rises once per power-up, falls only with PWR_EN |

## Results

The array is simulated from its extracted layout (Magic, capacitance only, with the coupling
between nets that no device joins split to VSS, see the design notes), and every other block from
its schematic. The figures come from one whole `.ci/run` from a clean clone of commit 6636793
(the CI run of 6636793), two mismatch seeds unless the row says otherwise. The header row comes
from the header's own block bench on the schematic.

| figure | limit | result | bench, corner |
|---|---|---|---|
| read access, CLK to Q | at most 5 ns | 1.140 typ, 1.894 slow, 0.825 fast, 1.515 sf, 1.469 fs ns; read_errors 0 | read, nominal models |
| read power at 50 MHz | at most 0.3 mW | 0.0906 mW | read, typ |
| bitline split at SAE | at least 150 mV (budget) | 254.3 typ, 246.0 slow, 253.3 fast, 202.3 sf, 227.2 fs mV | read, nominal models |
| read SNM, worst of 40 samples, 1.08 V | at least 40 mV | 132.0 typ, 187.0 slow, 67.3 fast, 180.0 sf, 79.1 fs mV | snm, bitcell alone |
| write, 2 ns wordline, worst of 40 samples | complete | 0.471 ns | write, slow, bitcell column |
| whole macro, errors | 0 | 0 at both typ seeds and fs seed 2; 607 and 623 at fast (every read returned the other word); both sf, both slow and fs seed 1 stopped in ngspice | macro |
| wake-up, PWR_EN to settled array | at most 1000 ns | 158.0 and 169.8 typ, 277.5 and 290.0 slow, 94.8 and 96.0 fast, 197.9 and 198.9 sf, 150.0 and 150.1 fs ns | wakeup |
| power-up flips against the 25 C, 1.2 V enrollment | at most 15% | at most 10.547% over the 32 of 40 runs that finished; 8 stopped in ngspice | powerup, every corner and point |
| ones in the response | 45 to 55% (stretch) | 45.3 to 52.3% over the 32 runs that finished | powerup |
| bits following stored data after a power-down | 0 | 0 and 0% | powerup_repeat, typ |
| retention leakage of the array | at most 300 nA | 359.0 and 352.1 nA | leak, fast |
| retention leakage of the drawn array alone | at most 300 nA | 4.07 typ, 0.192 slow, 359.0 fast nA (worst seed) | array_leak, own configuration |
| header wake-up | budget 500 ns at slow | 173.7 typ, 321.6 slow, 99.9 fast ns | header block bench |

The CI run of 6636793 took 107.5 minutes on eight cores, both configurations ending SIGNOFF OPEN.
A second whole `.ci/run` from a clean clone of e538135, whose pending list drops the rows that
the first run met, gave the same figures in 110.7 minutes and ended SIGNOFF OPEN for both
configurations.
The rows that are not met, and every part not built yet, are listed in `signoff/pending`, which
CI prints. The power-up races that stop in ngspice are described in the design notes.

## Layout

The bitcell array is drawn by `layout/gibkeysram_array.py`, a klayout.db script, under the kit's
ordinary logic rules. The cell measures 2.45 x 2.15 um (5.27 um2). It is point-symmetric: half a
turn about its centre maps every device, contact and wire of node q onto those of node qb, so the
layout adds no bias to the power-up decision. A mirror-symmetric 6T cell cannot be drawn in one
metal layer, because the two cross-coupling wires would have to cross on the axis. The n-channel
devices sit in columns at the cell edges and the p-channel devices in a shared column in the
n-well in the middle. The wordline is one poly line through the middle of the row. Bitlines,
VDDA and VSS run vertically on Metal2. Rows and columns are stepped without mirroring, so every
cell sees the same neighbours.

A ring of dummy cells surrounds the 16 x 16 cells, so that the outer cells see the same
neighbourhood as the inner ones. The dummy nodes are tied to the rails, and the dummy devices
whose drain, gate and source do not end on one net are listed in the schematic
(`scripts/gen_array.py`). Tie rows above and below the array hold a substrate tie at every VSS
line and a well tie at every VDDA line, and Metal3 buses at both ends join the VSS and VDDA
lines. Bitlines leave at the top on Metal2, and wordlines at the left on Metal1.

| figure | value | source |
|---|---|---|
| bitcell | 2.45 x 2.15 um, 5.27 um2 | layout script |
| array with dummies, ties and buses | 44.8 x 43.5 um, 1967.9 um2 drawn | layout, signoff `gibkeysram_array.area_um2` |
| DRC (kit's main and maximal decks) and LVS | clean, match | `signoff run signoff/gibkeysram_array.toml` |
| LU.b, N+ active to a substrate tie, own measurement | 19.710 um (at most 20) | `make rules` |
| space beside wide lines, own measurement | 0 violations, smallest 0.400 um (the Metal3 buses) | `make rules` |
| bitline wire load | 15.5 fF (estimate before layout 7.2 fF) | extracted netlist |
| wordline wire load | 4.95 fF | extracted netlist |
| storage-node wire load, q against qb | 0.668 fF, equal within 0.0051 fF in every cell | extracted netlist |

![array](doc/layout_array.png) ![four cells](doc/layout_bitcell.png)

The plots are written by `make plots` (`scripts/plot_layout.py`).

## Bench run times

Measured in the CI run of 6636793, ten jobs sharing eight cores, so they are upper figures for
one core. The shortest runs of the macro and powerup benches are the ones that stopped early in
ngspice.

| bench | run time | budget on one core |
|---|---|---|
| macro | 98 to 103 min for a whole run (5.2 to 5.3 us simulated) | 8 min |
| wakeup | 6.4 to 10.4 min | 2 min |
| powerup | 3.8 to 9.0 min | 2 min |
| powerup_repeat | 11.7 to 12.0 min | 2 min |
| read | 3.0 to 3.3 min | 3 min |
| leak | 19 to 21 s | 1 min |
| snm | under 2 s a sample | 10 s a sample |
| write | 17 to 35 s a sample | 10 s a sample |

The macro bench is far over its budget: its circuit has about 9000 equations whose device
evaluation takes about 13 ms a Newton iteration on the schematic, and a whole run takes about
50000 timepoints (the profile is in the design notes). The extracted array added about 20% per
timepoint in a profile run alone; in CI the whole macro runs took 98 to 103 min, against 63 to
73 min on the schematic in the CI run of 2f69076, where six of the ten runs stopped early and left
more of the machine free. The ten macro runs that the function rows lock take about 1000 core minutes
once all complete, so CI takes well over the 60 minutes aimed at, and with every run complete it
would not fit in 120 minutes.

## Use

    make demo    # the macro bench at typical: prints the 256-bit response and the error count
    make rules   # the project's own measurement of LU.b and the wide-line spacing on the array
    make plots   # the layout plots under doc/
    make test    # CI's test: the project's own tests and rule measurement, then signoff run
                 # -j 10 on signoff/gibkeysram_array.toml and on signoff/gibkeysram.toml

`make test` needs `signoff`, the project's sign-off tool, on the path. The last line of each
`signoff run` is that configuration's verdict, and only SIGNOFF PASS is signed off. `.ci/run`
installs what the tests use, runs `make test`, prints the pending list and the run's wall time,
and fails on SIGNOFF FAIL.

Two configurations are signed off. `signoff/gibkeysram_array.toml` (kind analog) holds the drawn
array alone: DRC, LVS, extraction and its retention leakage. `signoff/gibkeysram.toml` (kind
models) holds every row of the macro, with the array simulated from its extraction; in that
configuration the coupling capacitors between nets that no device joins are split to VSS
(`make lumped`, see the design notes on run time).

The tools used are ngspice (with d_cosim), Icarus Verilog, Magic and netgen (through signoff),
KLayout's Python module (`klayout` from PyPI), Python 3 with NumPy and pytest, and the IHP SG13G2
PDK under `$PDK_ROOT`.

## Files

| path | contents |
|---|---|
| cells/ | one subcircuit a block: bitcell, array (generated), decoder, prewr, colmux, sa, header, ctrl, and the top gibkeysram |
| layout/ | the klayout.db script that draws the array |
| rtl/ | the sequencer |
| benches/ | ngspice decks, the shared harness, the Icarus side of the harness, and generated initial conditions and cell-split lines |
| measure/ | measurement scripts, including the layout rule measurement, with their tests in tests/ |
| scripts/ | the array netlist and initial-condition generator, the coupling split of the extracted array, the layout plotter and the response printer of `make demo` |
| signoff/ | the two configurations, the locked limits and the pending list |
| tests/ | unit tests, their inputs (cases/) and the planted faults (faults/) |
| doc/ | the design review table, the design notes and the layout plots |
