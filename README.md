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

All figures are from the schematic (no layout is drawn yet), with estimated bitline and wordline
wire loads, from `signoff sim` runs of the bench named in each row, two mismatch seeds unless the
row says otherwise.

| figure | limit | result | bench, corner |
|---|---|---|---|
| read access, CLK to Q | at most 5 ns | 1.142 typ, 1.897 slow, 0.822 fast, 1.494 sf, 1.452 fs ns; read_errors 0 | read, CI run of 2f69076 |
| read power at 50 MHz | at most 0.3 mW | 0.0821 mW | read, typ, CI run of 2f69076 |
| bitline split at SAE | at least 150 mV (budget) | 314.4 typ, 302.2 slow, 348.5 fast, 264.5 sf, 304.3 fs mV | read, CI run of 2f69076 |
| read SNM, worst of 40 samples, 1.08 V | at least 40 mV | 132.0 typ, 187.0 slow, 67.3 fast, 180.0 sf, 79.1 fs mV | snm, CI run of 2f69076 |
| write, 2 ns wordline, worst of 40 samples | complete | 0.471 ns | write, slow, CI run of 2f69076 |
| whole macro, errors | 0 | 0 at typ seed 2 and fs seed 1; 629 and 610 at fast (every read returned the other word); typ seed 1, both sf, both slow and fs seed 2 stopped in ngspice | macro, CI run of 2f69076 |
| wake-up, PWR_EN to settled array | at most 1000 ns | 156.0 and 157.7 typ, 274.0 and 276.9 slow, 192.8 and 196.0 sf, 139.0 and 149.9 fs ns; both fast runs stopped in ngspice | wakeup, CI run of 2f69076 |
| power-up flips against the 25 C, 1.2 V enrollment | at most 15% | at most 10.547% over the 30 of 40 runs that finished; 10 stopped in ngspice | powerup, every corner and point, CI run of 2f69076 |
| ones in the response | 45 to 55% (stretch) | 47.3 to 52.3% over the 30 runs that finished | powerup, CI run of 2f69076 |
| bits following stored data after a power-down | 0 | 0 and 0.391% (one cell) | powerup_repeat, typ, two seeds, CI run of 2f69076 |
| retention leakage of the array | at most 300 nA | 347.4 and 351.4 nA | leak, fast, CI run of 2f69076 |
| header wake-up | budget 500 ns at slow | 173.7 typ, 321.6 slow, 99.9 fast ns | header block bench |

"CI run of 2f69076" is one whole `.ci/run` from a clean clone of that commit (78 minutes on eight
cores). The rows that are not met, and every part not built yet, are listed in `signoff/pending`,
which CI prints. The power-up races that stop in ngspice are described in the design notes.

## Bench run times

Measured in the CI run of 2f69076, ten jobs sharing eight cores, so they are upper figures for
one core; the shortest runs of the macro, wakeup and powerup benches are the ones that stopped
early in ngspice.

| bench | run time | budget on one core |
|---|---|---|
| macro | 63 to 73 min for a whole run (5.3 us simulated) | 8 min |
| wakeup | 5 to 8 min | 2 min |
| powerup | 3 to 6.5 min | 2 min |
| powerup_repeat | about 9 min | 2 min |
| read | 2.1 to 2.7 min | 3 min |
| leak | 12 s | 1 min |
| snm | under 1 s a sample | 10 s a sample |
| write | 13 to 27 s a sample | 10 s a sample |

The macro bench is far over its budget: its circuit has 8923 equations whose device evaluation
takes about 13 ms a Newton iteration, and a whole run takes about 50000 timepoints (the profile
is in the design notes). The ten macro runs that the function rows lock take about 600 core
minutes, so CI takes well over the 60 minutes aimed at.

## Use

    make demo    # the macro bench at typical: prints the 256-bit response and the error count
    make test    # CI's test: the project's own tests, then signoff run -j 10 signoff/gibkeysram.toml

`make test` needs `signoff`, the project's sign-off tool, on the path. Its last line is the
verdict, and only SIGNOFF PASS is signed off. `.ci/run` installs what the tests use, runs
`make test`, prints the pending list and the run's wall time, and fails on SIGNOFF FAIL.

The tools used are ngspice (with d_cosim), Icarus Verilog, Python 3 with NumPy and pytest, and the
IHP SG13G2 PDK under `$PDK_ROOT`.

## Files

| path | contents |
|---|---|
| cells/ | one subcircuit a block: bitcell, array (generated), decoder, prewr, colmux, sa, header, ctrl, and the top gibkeysram |
| rtl/ | the sequencer |
| benches/ | ngspice decks, the shared harness and the Icarus side of the harness |
| measure/ | measurement scripts run after the benches, with their tests in tests/ |
| scripts/ | the array and initial-condition generator, and the response printer of `make demo` |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table and the design notes |
