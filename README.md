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
wire loads, from `signoff sim` runs of the bench named in each row.

RESULTS_TABLE

The power-up and key figures over temperature and supply are not run yet at every corner. The
rows that are not met, and every part not built yet, are listed in `signoff/pending`, which CI
prints.

## Bench run times

Measured at typical on one core each, with other runs sharing the machine, so they are upper
figures.

RUNTIME_TABLE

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
