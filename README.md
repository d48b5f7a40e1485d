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
its schematic. Two mismatch seeds are run unless the row says otherwise. Every locked row comes
from the CI run of commit e87f9e8 (a whole `.ci/run` from a clean clone, see run times below), in
which no run stopped. The header rows come from the header's own block bench on the schematic,
and the rows outside CI name their make target and commit. The datasheet (doc/datasheet.md) holds
the same figures by corner.

| figure | limit | result | bench, corner, run |
|---|---|---|---|
| read access, CLK to Q | at most 5 ns | 1.171 typ, 1.927 slow, 0.850 fast, 1.548 sf, 1.509 fs ns; read_errors 0 | read, nominal models, CI run of e87f9e8 |
| read power at 50 MHz | at most 0.3 mW | 0.0892 mW | read, typ, CI run of e87f9e8 |
| bitline split at SAE | at least 150 mV (budget) | 269.6 typ, 257.3 slow, 290.5 fast, 237.7 sf, 280.1 fs mV | read, nominal models, CI run of e87f9e8 |
| read SNM, worst of 40 samples, 1.08 V | at least 40 mV | 132.0 typ, 187.0 slow, 67.3 fast, 180.0 sf, 79.1 fs mV | snm, bitcell alone, CI run of e87f9e8 |
| write, 2 ns wordline, worst of 40 samples | complete | 0.567 ns | write, slow, bitcell column, CI run of e87f9e8 |
| whole macro, errors | 0 | 0 at every corner, both seeds, each with 64 reads, two write passes and one stream; worst bitline split 195.7 mV, one RDY edge in each run | macro, CI run of e87f9e8 |
| wake-up, PWR_EN to settled and precharged array | at most 1000 ns | 310.8 typ, 431.2 slow, 230.7 fast, 351.1 sf, 291.1 fs ns (worse of seeds 1 and 2); at most 491.0 ns over every draw run to completion (slow, seed 30002), as the wake-up moves in whole clock cycles with the draw; the bitlines are precharged at the sequencer's first read | wakeup, CI run of e87f9e8; `make robustness` on 3703463 |
| power-up flips against the 25 C, 1.2 V enrollment | at most 15% (stretch 8%) | at most 7.422% over the 40 runs of seeds 1 and 2 (fast, 85 C, 1.08 V, seed 2); at most 8.984% over every draw run, seeds 30001 and 30002 included (fs, 85 C, 1.08 V, seed 30001) | powerup, CI run of e87f9e8; `make robustness` on 3703463 and c6012c8 |
| ones in the response | 45 to 55% (stretch) | 46.875 to 52.344% on seeds 1 and 2; 46.875 to 56.641% over every draw run | powerup, CI run of e87f9e8; `make robustness` |
| power-up flips at typ, mean of two seeds of the worst point | stretch, compared with the model | 3.711% (85 C, 1.08 V) | powerup, CI run of e87f9e8 |
| power-up flips, model, noise-free | within 5 points of the transistors at typ | 3.580 and 3.308% (mean 3.444%), 0.27 points from the transistors; 10.947 and 8.741% at fs | model, CI run of e87f9e8 (typ), `signoff sim` of the model of d3fbd84 (fs) |
| flips with noise and key failure after BCH[255,21,111], estimates from .noise | key failure at most 1e-6 (budget) | typ: 8.39 and 9.26%, log10 key failure -10.6 and -9.0; fs: 13.66 and 12.55%, log10 -3.7 and -4.7 (over the budget) | model, as above |
| bits following stored data after a power-down | 0 | 0 and 0% at typ; 0% at every corner on seeds 30001 and 30002 | powerup_repeat, clock stopped across the sleep, CI run of e87f9e8 and `make robustness` |
| retention leakage of the array | at most 300 nA | 274.0 and 276.4 nA fast | leak, CI run of e87f9e8 |
| retention leakage of the drawn array alone | at most 300 nA | 274.0 and 276.4 fast, 3.50 and 3.52 typ, 0.186 slow nA | array_leak, own configuration, CI run of e87f9e8 |
| sleep current, PWR_EN low after a clear | - | 19.6 nA typ, 1383 nA fast | `make sleep` on 6b1a92c, nominal models |
| edge cell's power-up bias against an inner cell | small against the decision's spread | up to 3.81 mV at r0c0 (0.28 of the pull-up pair's sigma), 25 C, 1.2 V | `make edge_bias` on Magic's netlist of the array of c916e3b, nominal tt |
| cell trade, worst flips of four draws, schematic array | fewest flips that meets 300 nA with margin | chosen cell 12.50% at 281.1 nA stays; the kit's widths 8.59% at 298.8 nA, the kit's cell 4.30% at 468.6 nA | `make trade` on 660930c |
| sequencer bench | 0 failures, 0 unknown outputs after reset | 0 of 11090 checks failed, 0 unknown outputs | seqbench, Icarus, CI run of e87f9e8 |
| sequencer flow, slow and fast, 5% derate | slack at least 0, no route violation | setup 1.720 ns, hold 0.125 ns, 0 violations, 309 cells | seqflow, CI run of e87f9e8 |
| sequencer gate netlist in the macro's run | - | 0 stream errors on both typical seeds, keys equal to the RTL's | `make gates` on 660930c |
| CE lead before CLK rise (precharge) | - | 0.532 ns slow, 0.377 ns sf (first access after RDY, 150 mV at SAE) | the sweep of `make ce_lead` on the sources now committed as c916e3b, nominal models |
| header wake-up | budget 500 ns at slow | 178.0 typ, 332.2 slow, 104.3 fast, 230.2 sf, 157.2 fs ns | header block bench (`make header`) |
| header detector edges | one a power-up | one each of STEP_SEEN, GATE_LOW, VOK and RDY at every corner | header block bench |
| header gate over a 1 ms hold | stays at VSS | at most 0.20 mV above VSS, RDY at 100% | `make retention`, fast and fs at 1.32 V |

The rows that are not met, and every part not built yet, are listed in `signoff/pending`, which
CI prints. The power-up races that stop in ngspice are described in the design notes.

### Macro timing

Setup and hold of the input latches to the CLK pin, and clock-to-Q of the whole macro into the
harness load (a kit inverter and 20 fF), nominal models, from `make timing` on commit 1a53304:

| corner | process | VDD (V) | temp (C) | CE setup | CE hold | WE setup | WE hold | A setup | A hold | D setup | D hold | CLK to Q min | CLK to Q max |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | tt | 1.2 | 25 | -0.041 | 0.130 | -0.034 | 0.130 | -0.013 | 0.130 | -0.041 | 0.130 | 1.027 | 1.114 |
| slow | ss | 1.08 | -40 | -0.060 | 0.194 | -0.057 | 0.194 | -0.035 | 0.194 | -0.060 | 0.194 | 1.714 | 1.842 |
| fast | ff | 1.32 | 85 | -0.030 | 0.104 | -0.024 | 0.101 | -0.006 | 0.104 | -0.030 | 0.104 | 0.731 | 0.799 |
| sf | sf | 1.08 | -40 | -0.053 | 0.163 | -0.050 | 0.159 | -0.031 | 0.163 | -0.053 | 0.163 | 1.374 | 1.472 |
| fs | fs | 1.08 | 85 | -0.048 | 0.162 | -0.045 | 0.162 | -0.015 | 0.162 | -0.048 | 0.162 | 1.325 | 1.440 |

Setup is negative because the latches close two inverters after the CLK pin. CE must also be high
during the CLK low phase ahead of an access, because the bitlines are precharged only then.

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
| LU.a, P+ active in NWell to an NWell tie, own measurement | 19.710 um (at most 20) | `make rules` |
| LU.b, N+ active to a substrate tie, own measurement | 19.710 um (at most 20) | `make rules` |
| space beside wide lines, own measurement | 0 violations, smallest 0.400 um (the Metal3 buses) | `make rules` |
| bitline wire load | 15.5 fF (estimate before layout 7.2 fF) | extracted netlist |
| wordline wire load | 4.95 fF | extracted netlist |
| storage-node wire load, q against qb | 0.668 fF, equal within 0.0051 fF in every cell | extracted netlist |

![array](doc/layout_array.png) ![four cells](doc/layout_bitcell.png)

The plots are written by `make plots` (`scripts/plot_layout.py`).

## Bench run times

The run times below were measured in the CI run of b2d100a, a commit that did not land, whose
benches are those of c916e3b (ten jobs sharing eight cores), from each run's files, so they are
upper figures for one core. The whole `.ci/run` of e87f9e8 from a clean clone, with an empty HOME
and every run complete, took 5352 s (89.2 min), within the 90 minutes asked for and over the 60
minute aim. Both configurations ended SIGNOFF PASS (`signoff/gibkeysram_array.toml` and
`signoff/gibkeysram.toml`), and `.ci/run` exited 0. A later whole `.ci/run` of afaa526, whose
changes from e87f9e8 are in documents and in one helper that the macro bench's stream check and the
demo's response printer share, took 5104 s (85.1 min) from a clean clone with an empty HOME, with no
run stopped, both configurations SIGNOFF PASS and the same powerup, ones and model figures. The rows
left in `signoff/pending` are parts not built yet or not yet mended, under the project's own keys.

| bench | run time | budget on one core |
|---|---|---|
| macro | 34.7 to 47.3 min a whole run (4.0 to 4.2 us simulated) | 8 min |
| wakeup | 6.2 to 11.0 min | 2 min |
| powerup | 2.7 to 6.0 min | 2 min |
| powerup_repeat | 13.5 and 13.8 min, two analyses each to RDY | 2 min |
| read | 2.6 to 3.2 min | 3 min |
| leak | 12 s for 400 us of settling | 1 min |
| snm | under 2 s a sample | 10 s a sample |
| write | 12 to 24 s a sample | 10 s a sample |
| model | about 2 min a run (about 1 min of ngspice alone) | 3 min |
| seqbench | under 1 s | - |
| seqflow | 2.1 min, synthesis to routing on two threads | - |
| demo (outside CI) | 13.1 min for the two typical seeds side by side, the first response shown after 4.6 min, with the machine at a load of 16 on eight cores, 1.39 us simulated (`make demo` on bf75ddc) | - |

The macro bench is far over its budget: its circuit has about 9000 equations whose device
evaluation takes about 13 ms a Newton iteration alone and about 24 ms with eight runs at once
(the eight cores share the memory that the PSP instances are read from), and every access edge
costs tens of timepoints. The bench now runs at loosened tolerances with fine steps through its
power-up race only, which halves the timepoints of its accesses (design notes, run time of the
macro bench: tolerances).

## Release

`signoff run --release signoff/gibkeysram_array.toml` on commit 060654c, with the array's fill
exclusion and the planted case of LU.a, ended SIGNOFF PASS (DRC, LVS, extraction, its two rows and
its three planted faults, 1 min 44 s on one core).

The release run of `signoff/gibkeysram.toml` has been tried three times. The first two were
stopped before any of their runs had ended. The third, on commit c916e3b, ran for 2 h 41 min with
other simulations sharing the machine (a load of 16 on eight cores): every row was met except the
wakeup row, whose two slow runs had not finished within the bench's 30 minutes (about 11 minutes
on a core to itself), so the run failed by time-out, and it was ended while it ran its planted
faults. The pending list still holds parts not built yet, under the project's own keys, so the
macro is not released.

## Use

    make demo         # a power-up from reset at typical, two seeds side by side: prints the first
                      # seed's progress in simulated time, its 256-bit response from the cell
                      # nodes once the race is decided (after about 5 minutes), then its streamed
                      # key and the checks against the cell nodes (about 13 minutes)
    make test         # CI's test: the project's own tests and rule measurement, then signoff run
                      # -j 10 on signoff/gibkeysram_array.toml and on signoff/gibkeysram.toml
    make rules        # the project's own measurement of LU.a, LU.b and the wide-line spacing on the array
    make plots        # the layout plots under doc/
    make header       # the header's own bench at every corner
    make retention    # the header and array held for 1 ms at fast and fs
    make timing       # setup, hold and clock-to-Q at every corner, into build/timing.md
    make guards       # a stopped clock across a sleep, and a power-down in a write cycle
    make crossings    # each block's shortest bench at the crossings of the ranges
    make convergence  # the powerup bench against a tighter run at three corners
    make robustness   # the harness benches with two further seeds at every corner
    make seqbench     # the sequencer's self-checking bench in Icarus
    make seqflow      # the sequencer through the kit's stock OpenROAD flow
    make gates        # the flow's gate netlist in the sequencer bench and in the macro's demo run
    make trade        # the cell trade: the chosen cell, its neighbours and the kit cell's sizes
    make ce_lead      # CE's precharge lead before CLK rise at slow and sf
    make sleep        # the macro's current with PWR_EN low after a clear, at typ and fast
    make edge_bias    # the edge cells' power-up bias against an inner cell, on Magic's netlist
    make datasheet-plots  # the datasheet's plots under doc/, from a finished CI run

The targets after `make test` run outside CI, from build/outside.toml, the configuration with
the benches of benches/outside.toml added (no row names them).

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
KLayout's Python module (`klayout` from PyPI), Python 3 with NumPy, pytest and Matplotlib (the datasheet's plots), OpenROAD-flow-scripts (`$FLOW_HOME`, the sequencer's flow), and the IHP SG13G2
PDK under `$PDK_ROOT`.

## Files

| path | contents |
|---|---|
| cells/ | one subcircuit a block: bitcell, array (generated), decoder, prewr, colmux, sa, header, ctrl, and the top gibkeysram |
| layout/ | the klayout.db script that draws the array |
| rtl/ | the sequencer |
| model/ | the Python model of power-up errors and noise, and its block run on the bitcell |
| flow/ | the sequencer's OpenROAD flow configuration, constraints and run script |
| benches/seq/ | the sequencer's Icarus bench and its model of the macro's port |
| benches/ | ngspice decks, the shared harness, the Icarus side of the harness, and generated initial conditions and cell-split lines |
| measure/ | measurement scripts, including the layout rule measurement, with their tests in tests/ |
| scripts/ | the array netlist, initial-condition and save-line generator, the coupling split of the extracted array, the bitcell variants of the trade, the layout and datasheet plotters and the response printer of `make demo` |
| signoff/ | the two configurations, the locked limits and the pending list |
| tests/ | unit tests, their inputs (cases/) and the planted faults (faults/) |
| doc/ | the datasheet, the design review table, the design notes and the plots |
