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
| read access, CLK to Q | at most 5 ns | 1.142 ns typ, 1.897 ns slow; read_errors 0 | read, typ and slow (uic start) |
| read access, other corners | at most 5 ns | 0.822 ns fast, 1.494 ns sf, 1.452 ns fs; read_errors 0 | read, first CI run |
| read power at 50 MHz | at most 0.3 mW | 0.0821 mW | read, typ |
| bitline split at SAE | at least 150 mV (budget) | 314.4 mV typ, 302.2 mV slow | read |
| read SNM, worst of 40 samples, 1.08 V | at least 40 mV | 132.0 typ, 187.0 slow, 67.3 fast, 180.0 sf, 79.1 fs mV | snm |
| write, 2 ns wordline, worst of 40 samples | complete | 0.471 ns | write, slow |
| whole macro, errors | 0 | 0 and 0 at typ, 0 at sf, 0 at fs seed 1, 610 at fast seed 2 | macro, first CI run |
| wake-up, PWR_EN to settled array | at most 1000 ns | 155.4 and 157.8 typ, 192.5 and 196.5 sf, 139.3 and 149.9 fs, 94.5 fast seed 2 ns; fast seed 1 stopped in ngspice, slow not finished | wakeup, first CI run |
| power-up flips against the 25 C, 1.2 V enrollment | at most 15% | 3.1 and 6.3% | powerup, slow, 85 C, 1.32 V, two seeds |
| ones in the response | 45 to 55% (stretch) | 45.7 and 49.2% | powerup, slow, 85 C, 1.32 V |
| bits following stored data after a power-down | 0 | 0 and 0.39% (one cell) | powerup_repeat, typ, two seeds |
| retention leakage of the array | at most 300 nA | 351.4 nA | leak, fast |
| header wake-up | budget 500 ns at slow | 173.7 typ, 321.6 slow, 99.9 fast ns | header block bench |

The whole-macro function at the corners other than typical, the wake-up at every corner and the
power-up flips at the other corners and points were not run outside CI. The rows that are not
met, and every part not built yet, are listed in `signoff/pending`, which CI prints.

## Bench run times

Measured at typical on one core each, with other runs sharing the machine, so they are upper
figures.

| bench | run time on one core | budget |
|---|---|---|
| macro | about 40 min at a 0.25 ns step (estimated from 620 ns in 264 s) | 8 min |
| wakeup | about 16 min (983 s for two runs on two cores, 0.5 ns step) | 2 min |
| powerup | about 3.6 min (216 s for two runs on two cores) | 2 min |
| powerup_repeat | about 8 min (487 s, one run) | 2 min |
| read | 95 s | 3 min |
| leak | 27 s for two samples | 1 min |
| snm | under 1 s a sample (18 s for 40) | 10 s a sample |
| write | 6 to 15 s a sample (242 s for 40 on two cores) | 10 s a sample |

The macro, wakeup and powerup benches are far over their budgets, because the power-up race needs
a tight charge tolerance and a 0.25 ns step to get through ngspice (see the design notes), so a
whole CI run takes well over the 60 minutes aimed at.

## Use

    make demo    # the macro bench at typical: prints the 256-bit response and the error count
    make test    # CI's test: the project's own tests, then signoff run signoff/gibkeysram.toml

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
