# gibkeysram datasheet

gibkeysram is a 256-bit single-port SRAM macro for IHP SG13G2 (sg13_lv devices only) in a
duty-cycled radio SoC. It is a 16 x 16 memory with 8-bit words at 32 addresses, and at every
power-up of its array the cells give a 256-bit fingerprint from which the device key is made. The
6T cell is sized between the needs of its two jobs. Reads and writes want large, matched devices,
while a repeatable power-up state wants threshold mismatch that beats noise and the change of the
cells' decision with temperature and supply. The array sits on its own supply (VDDA) behind a PMOS
header, so it can be switched off and cleared between wake-ups while the periphery stays on VDD. A
synthesisable sequencer (gibkeysram_seq) powers the array, streams the key and then hands the port
to the host.

| parameter | value |
|---|---|
| organisation | 32 words of 8 bits (16 rows, 16 columns, 2:1 column mux) |
| supply | 1.08 to 1.32 V, one supply (VDD); the array's VDDA is switched inside |
| temperature | -40 to 85 C |
| clock | 50 MHz nominal, from the system |
| devices | sg13_lv_nmos and sg13_lv_pmos, kit resistor and MIM capacitor in the header |
| bitcell | 2.45 x 2.15 um (5.27 um2), point-symmetric |
| array with dummies, ties and buses | 44.8 x 43.5 um |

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

 gibkeysram_seq: PWR_EN, RDY synchroniser, settle count, key stream of words 0 to 31, host port
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V. The periphery is on VDD and the array on the switched VDDA |
| CLK | in | an access starts at the rising edge |
| CE | in | access enable, latched at CLK rise; must also be high in the CLK-low phase ahead of the access |
| WE | in | write enable, latched at CLK rise |
| A[4:0] | in | address, latched at CLK rise. A[4:1] selects the row and A[0] the column of each pair |
| D[7:0] | in | write data, latched at CLK rise |
| Q[7:0] | out | read data, held until the next read |
| PWR_EN | in | 1 powers the array. 0 switches it off and clears every cell |
| RDY | out | array powered and settled. Rises once per power-up and falls only with PWR_EN |

Inputs are expected from standard cells with real edges. Each output is characterised into one
sg13g2_inv_1 input and 20 fF of wire.

## Operation

### Access

While CLK is low, the input latches are transparent, and the bitlines of the array are
precharged and equalised when CE is high. At the rising edge the latches close on CE, WE, A and D,
and with CE and the sampled RDY high one wordline rises. In a read, a replica bitline built from
the cell's own devices fires the sense amplifiers (SAE) once the selected pair has split by at
least 150 mV at the slow corner, and the result is latched to Q, where it stays until the next
read. In a write, the write drivers pull BL or BLB of the selected column low for the whole
wordline pulse, which lasts at least 2 ns at every corner. An idle macro (CE low) leaves its
bitlines floating rather than precharged, because a precharged bitline puts the whole supply
across one access device of every cell and the array would exceed its retention leakage limit.

### Power-down and clear

When PWR_EN falls, RDY falls, the header switch turns off and VDDA is discharged to VSS. CLR then
raises every wordline while HOLD keeps both bitlines of every column at VSS, so every storage node
is at 0 V before the next power-up. Without the clear, a node left near the PMOS threshold by the
collapsing supply keeps its old data for milliseconds, and the next fingerprint would partly be
the last data written. The clear completes within 7 ns at every corner, and PWR_EN must stay low
for at least 320 ns (16 cycles at 50 MHz, enforced by the sequencer).

### Power-up and key stream

When PWR_EN rises, CLR ends and every wordline falls while HOLD keeps every bitline at VSS. The
header gate is first stepped quickly to about VDD - |Vtp|, then pulled down by a starved current
from a kit resistor through the Miller plateau while VDDA rises. Once VDDA passes about 95% of
VDD a strong device clamps the gate to VSS. The cells race in subthreshold and settle on their
mismatch. The RDY latch is set when both VDDA and the gate have arrived, and then drives the gate
clamp and stops the bias current. RDY releases HOLD. The control block samples RDY at CLK rise,
and the sampled copy is cleared at once by RDY or CLR, so no wordline can open during the race or
while CLR holds the wordlines high, whatever the clock does.

The sequencer waits for its synchronised RDY and a settle count of 4 cycles, reads the 32 words
in address order, presents each as key_byte with key_valid, and then passes the host's requests
through. If RDY has not arrived within its time-out, it raises its fail output and switches the
array off again (see Sequencer).

![wake-up](datasheet_wakeup.png)

The plot shows a wake-up at typical (wakeup bench, seed 1): the header gate steps down to its
plateau, VDDA ramps, the clamp pulls the gate to VSS and RDY rises. The cells resolve while VDDA
passes about half the supply (power-up plot under Fingerprint).

### Retention

With PWR_EN high and CE low, the wordlines are low, the bitlines float and the header gate is
clamped to VSS by RDY. The gate was held within 0.20 mV of VSS for 1 ms at fast and fs (1.32 V,
85 C).

Retention needs CE low, whether CLK runs or not. A clock stopped low with CE high keeps every
bitline precharged, and the array then leaks over its retention limit.

## Timing

```
            access n (read)             access n+1 (write)
 CLK     ___/'''''''''\_________/'''''''''\_________/''''
 CE      ''''''''''''''''''''''''''''''''''''''''''''''''   high in the low phase before each rise
 WE      __________________________/'''''''''''\_______
 A, D    ==X== n ===========X===== n+1 ======X=========   setup and hold about the rising edge
 WL(n)   ______/''''''''\__________/'''''''''\_________
 SAE     ________/''''''\______________________________
 Q       =========X== word n =============================  clock-to-Q, held until the next read
```

Setup and hold are taken to the CLK pin of the macro. Clock-to-Q is from CLK at 50% to the last Q
bit within 10% of its rail, into the load above. Setup is negative because the input latches close
two inverters behind the CLK pin. CE's real setup is the precharge's lead ahead of the rising edge
(below). The sequencer launches CE half a clock cycle ahead of the edge, and its constraints carry
0.55 ns, the measured lead rounded up.

Latch setup and hold and clock-to-Q are from `make timing` on commit 1a53304 (nominal models,
the macro's schematic periphery with the extracted array). CE's precharge lead is from
the sweep of `make ce_lead` on the sources now committed as c916e3b (nominal models, slow and sf only). Read access and wake-up are
from the CI run of commit e87f9e8: read access with nominal models on the row farthest from the
sense amplifiers, wake-up as the worse of seeds 1 and 2. All times are in ns.

| corner | process | VDD (V) | temp (C) | CE lead (precharge) | WE setup / hold | A setup / hold | D setup / hold | CLK to Q min / max | read access | wake-up |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | tt | 1.2 | 25 | not measured | -0.034 / 0.130 | -0.013 / 0.130 | -0.041 / 0.130 | 1.027 / 1.114 | 1.171 | 310.8 |
| slow | ss | 1.08 | -40 | 0.532 | -0.057 / 0.194 | -0.035 / 0.194 | -0.060 / 0.194 | 1.714 / 1.842 | 1.927 | 431.2 |
| fast | ff | 1.32 | 85 | not measured | -0.024 / 0.101 | -0.006 / 0.104 | -0.030 / 0.104 | 0.731 / 0.799 | 0.850 | 230.7 |
| sf | sf | 1.08 | -40 | 0.377 | -0.050 / 0.159 | -0.031 / 0.163 | -0.053 / 0.163 | 1.374 / 1.472 | 1.548 | 351.1 |
| fs | fs | 1.08 | 85 | not measured | -0.045 / 0.162 | -0.015 / 0.162 | -0.048 / 0.162 | 1.325 / 1.440 | 1.509 | 291.1 |

The CE lead is the shortest that reads right with at least 150 mV at the sense amplifier for the
first access after RDY, when every bitline starts at VSS (0.433 ns at slow and 0.327 ns at sf for
a read right after a write). The CE input latch itself needs -0.060 to -0.030 ns of setup and
0.104 to 0.194 ns of hold. The limit on read access is 5 ns and on wake-up 1000 ns at every
corner.

The wake-up moves with the mismatch draw in whole clock cycles, because RDY's time moves with the
header's devices and the two-flop synchroniser and the settle count put the first read on a clock
edge. Over every draw run to completion, seeds 30001 and 30002 of `make robustness` on commit
3703463 included, the worst wake-up is 491.0 ns (slow, seed 30002), against the table's 431.2 ns.
The wakeup runs of seed 30001 at fs and sf stopped in the race and gave no figure (pending
harness_stops).

| parameter | value |
|---|---|
| minimum PWR_EN low time | 320 ns (16 cycles at 50 MHz, kept by the sequencer). The clear itself completes within 3.9 to 6.9 ns at every corner (header bench) |
| first access after RDY | at the second CLK rise that samples RDY high |
| wordline pulse | the CLK-high phase, at least 2 ns at every corner |

![a read](datasheet_read.png)

A read at typical (read bench, nominal models): CLK rises, the selected bitlines split, SAE fires
from the replica and Q follows.

## Electrical characteristics

From the CI run of commit e87f9e8. Read SNM and the write time are schematic figures of the
bitcell (and of one column for the write), the others are on the extracted array with the
periphery's schematic. Retention leakage at fast is the leak bench of the macro's configuration
(274.0 and 276.4 nA), and at typ and slow the array alone in its own configuration, which gave
the same 274.0 and 276.4 nA at fast.

| parameter | condition | typ | slow | fast | sf | fs | limit |
|---|---|---|---|---|---|---|---|
| read power (mW) | 50 MHz, every Q bit toggling, nominal models | 0.0892 | 0.0695 | 0.1139 | 0.0702 | 0.0734 | 0.3 at typ |
| retention leakage of the array (nA) | PWR_EN high, CE low, checkerboard stored, worse of seeds 1 and 2 | 3.52 | 0.186 | 276.4 | - | - | 300 at fast |
| read SNM (mV) | worst of 40 samples, 1.08 V | 132.0 | 187.0 | 67.3 | 180.0 | 79.1 | at least 40 |
| write time (ns) | worst of 40 samples, 1.08 V, -40 C, 2 ns wordline | - | 0.567 | - | - | - | complete in 2 |
| sleep current (nA) | PWR_EN low after a clear, clock low, nominal models (`make sleep`) | 19.6 | - | 1383 | - | - | - |

The write completes with 1.43 ns of margin inside the 2 ns wordline pulse in the worst of 40
samples. Retention leakage is taken from the end of a transient with the bitlines floating as an
idle macro leaves them. The sleep current is the macro's current from its supply pin 2.5 to 3 us
into benches/sleep.sp, after a power-up and PWR_EN low from 0.8 us, with VDDA discharged to
0.002 mV (typ) and 0.22 mV (fast); the 2 to 2.5 us window agrees within 2.7% and 0.02%. At fast
it is five times the array's retention leakage, so a radio that sleeps hot pays more for the
macro asleep than awake and idle. It comes from the header's switch, off into a discharged VDDA,
and the periphery; the two parts were not measured apart.

## Fingerprint

The figure of merit is the share of the 256 power-up bits that differ from the enrollment at
25 C and 1.2 V when the array wakes at another temperature and supply, in the same process corner
and with the same mismatch draw. The transistor figures are noise-free, because ngspice's devices
are silent in a transient.

### Transistors

Flips in % of the 256 cells, from the powerup bench in the CI run of commit e87f9e8 (seeds 1 and
2, given as seed 1 / seed 2). The limit is 15% at every point and corner, and the stretch goal 8%.
The array is its extraction with every coupling between two nets that no device joins split to
VSS, so these flip figures, and the model's agreement with them, are on that split netlist, which
has moved the flip figure by up to 2.3 points against Magic's netlist as extracted (design review,
W2).

| corner | -40 C, 1.08 V | -40 C, 1.32 V | 85 C, 1.08 V | 85 C, 1.32 V | ones in the enrollment |
|---|---|---|---|---|---|
| typ | 1.562 / 1.562 | 0.781 / 0.781 | 3.516 / 3.906 | 3.516 / 3.516 | 46.875 to 51.172% |
| slow | 1.953 / 2.344 | 1.953 / 1.172 | 1.953 / 2.344 | 1.562 / 1.953 | 46.875 to 50.781% |
| fast | 3.125 / 3.125 | 3.906 / 2.344 | 4.297 / 7.422 | 5.078 / 7.422 | 48.047 to 52.344% |
| sf | 1.172 / 1.953 | 1.562 / 1.562 | 1.562 / 1.562 | 1.953 / 1.172 | 47.266 to 52.344% |
| fs | 3.125 / 1.953 | 3.125 / 2.734 | 5.469 / 7.031 | 5.078 / 6.250 | 47.266 to 51.562% |

The worst of these 40 runs is 7.422% (fast, 85 C, seed 2). Over every draw run so far, the two
further seeds of `make robustness` (30001 and 30002, commit 3703463 and its rerun on c6012c8)
included, the worst is 8.984% at fs, 85 C and 1.08 V (seed 30001), over the 8% stretch goal and
within the 15% limit, and the ones ranged from 46.875 to 56.641%. Hot wake-ups flip most, as the
model predicts (its correlation with the enrollment is lowest at 85 C). A repeat at the same point
flips no cell, and a power-down through PWR_EN clears the stored data completely (powerup_repeat, 0%
at typ on seeds 1 and 2 and at every corner on seeds 30001 and 30002).

![flips](datasheet_flips.png)

![power-up](datasheet_powerup.png)

### Model and key failure

The model (model/, one command bench on the bitcell) simulates 64 cells of one draw at the
enrollment and at the four points. Each cell's decision offset is VT ln(Iq / Iqb), from the two
nodes' charging currents with both nodes forced to the race's common level at the VDDA where the
split is seeded. From the offsets it fits the means, spreads and correlation between the
enrollment and each point, and takes the flip fraction from the bivariate normal. The noise term
is an estimate from .noise of the same node currents, integrated up to the regeneration's noise
bandwidth, and is added independently at each power-up. Key failure is the chance that more than
55 of 255 cells flip (BCH[255,21,111]).

| figure | typ, seed 1 | typ, seed 2 | fs, seed 1 | fs, seed 2 |
|---|---|---|---|---|
| flips, noise-free, worst point (%) | 3.580 | 3.308 | 10.947 | 8.741 |
| worst point | 85 C, 1.08 V | 85 C, 1.08 V | 85 C, 1.08 V | 85 C, 1.08 V |
| smallest correlation with the enrollment | 0.9937 | 0.9946 | 0.9418 | 0.9626 |
| spread of the offset (mV) | 9.83 | 9.23 | | |
| noise at the worst point, estimate from .noise (mV) | 1.89 | 2.06 | | |
| flips with noise, estimate from .noise (%) | 8.39 | 9.26 | 13.66 | 12.55 |
| log10 key failure, estimate from .noise | -10.61 | -9.01 | -3.70 | -4.69 |
| offset sign against the block's own ramp | 97.5% | 98.4% | 96.9% | 96.6% |

The typical columns are from the CI run of commit e87f9e8, the fs columns from `signoff sim` runs
of the model of commit d3fbd84. At typical the model gives 3.444% (mean of the two seeds) against
3.711% from the transistors (model_agreement_pp 0.27 points, goal at most 5). At fs the model's
10.947 and 8.741% lie above the transistors' 5.469 and 7.031% at that point. With noise, the key
failure estimate at fs is 1e-3.7 and 1e-4.7, far above the budget of 1e-6 at the worst point. On
the model's figures the key is therefore not yet good enough for BCH[255,21,111] at fs, and the
cell trade below found no cell under the leakage limit with margin that flips less, so it stands
open (pending key_fail_fs).

## Cell trade

The cell is sized between the two jobs. Reads and writes want a high cell ratio and matched
devices, and a repeatable power-up wants a large threshold mismatch in the devices that decide the
race. The race is seeded with both storage nodes near a fifth of VDDA, where only the pull-ups
conduct, so the pull-up pair decides it (design notes, power-up model). The pull-up's long channel
keeps the array's leakage under the limit.

The chosen cell, its neighbours, the sizes of the kit's own SRAM bit cell (sg13g2_sram, pull-down
and access 0.30/0.13, pull-up 0.15/0.13 um) and the cells between them, each in the schematic
array with every other cell unchanged. Read SNM is the worst of 40 samples at each of the five
corners at 1.08 V (bitcell alone), the write time the worst of 40 samples at slow, and the leakage
the worse of two samples of the schematic array at fast. The flips, the noise estimate and the key
failure come from the model at typical (mean of seeds 1 and 2, worst of the four points). The gate
area is the sum over the six devices and measures their mismatch only. Only the chosen cell is
drawn. The first five rows are from `make trade` on the bitcell and model now in commit 7b3b3f6,
whose write bench loaded the bitline with 7.2 fF (marked *); the last three from `make trade` on
commit 660930c, with the extracted 15.5 fF, under which the chosen cell writes in 0.567 ns (`signoff
sim` of the write bench on d3fbd84).

| variant | pull-up | pull-down | access | gate area (um2) | read SNM, worst (mV) | write, worst (ns) | leakage, fast (nA) | flips, model (%) | flips with noise, estimate (%) | log10 key failure, estimate |
|---|---|---|---|---|---|---|---|---|---|---|
| chosen | 0.15/0.35 | 0.22/0.13 | 0.15/0.13 | 0.201 | 67.2 | 0.471* | 281.1 | 3.44 | 8.82 | -9.8 |
| scaled_up | 0.225/0.525 | 0.33/0.195 | 0.225/0.195 | 0.453 | 67.2 | 0.609* | 737.1 | 17.10 | 20.02 | -0.6 |
| scaled_down | 0.15/0.28 | 0.176/0.13 | 0.15/0.13 | 0.169 | 66.3 | 0.433* | 301.4 | 3.63 | 8.50 | -10.4 |
| wide_pull_down | 0.15/0.35 | 0.44/0.13 | 0.15/0.13 | 0.258 | 118.0 | 0.554* | 378.7 | 2.55 | 7.54 | -12.5 |
| pull_up_018 | 0.15/0.18 | 0.22/0.13 | 0.15/0.13 | 0.150 | 96.4 | 0.411* | 366.5 | 2.21 | 6.58 | -15.0 |
| kit_widths | 0.15/0.35 | 0.30/0.13 | 0.30/0.13 | 0.261 | 78.7 | 0.617 | 298.8 | 2.28 | 7.75 | -12.0 |
| kit_cell | 0.15/0.13 | 0.30/0.13 | 0.30/0.13 | 0.195 | 119.7 | 0.543 | 468.6 | 1.67 | 5.46 | -18.6 |
| short_pull_up | 0.15/0.13 | 0.22/0.13 | 0.15/0.13 | 0.135 | 108.7 | 0.500 | 450.9 | 2.20 | 6.05 | -16.6 |

The powerup bench on the same schematic arrays, draws 1 to 4, at typ and fs (`make trade` on
commit 660930c). Flips in % of the 256 cells against each draw's own enrollment, mean (worst) of the
four draws:

| variant | typ, 85 C, 1.08 V | typ, -40 C, 1.32 V | fs, 85 C, 1.08 V | fs, -40 C, 1.32 V | worst of every run | ones, range (%) |
|---|---|---|---|---|---|---|
| chosen | 6.74 (7.81) | 3.61 (4.69) | 9.86 (12.50) | 4.88 (6.25) | 12.50 | 44.1 to 51.2 |
| kit_widths | 3.91 (4.30) | 3.71 (3.91) | 6.35 (8.59) | 4.49 (5.08) | 8.59 | 44.1 to 51.2 |
| pull_up_018 | 4.39 (5.86) | 2.34 (3.12) | 6.64 (8.98) | 4.39 (5.86) | 8.98 | 45.7 to 52.7 |
| kit_cell | 2.64 (3.52) | 3.22 (4.30) | 2.54 (3.12) | 3.22 (4.30) | 4.30 | 45.3 to 51.6 |

Only the chosen cell meets the retention leakage limit (300 nA at fast) with margin. The kit's
widths with this cell's long pull-up flip less at every point (8.59% against 12.50% at worst) and
read with more margin, but leak 298.8 nA, 0.4% under the limit on the schematic, and the kit's cell
itself, which flips least (4.30% at worst), leaks 468.6 nA. A shorter pull-up (0.18 or 0.13 um)
buys fewer flips with leakage over the limit, and a pull-down twice as wide does the same. Scaling
every device by 1.5 does not leave the flips alone, as a pure mismatch scaling would. Its offsets
correlate less between 25 C and 85 C (rho 0.85 and 0.87 against 0.994 and 0.995), and the model's
own ramp flipped 10.9 and 17.2% of its 64 cells at its worst point, where the model predicts 17.7
and 16.5% at 85 C and 1.08 V. The cause at these lengths was not looked into. On the schematic
array the chosen cell flips more than on the extracted one (6.74% against 3.711% at typ, 85 C,
1.08 V), so the trade compares cells with each other and the fingerprint table above gives the
macro's figures. All figures here are schematic or model figures.

## Sequencer

The sequencer (rtl/gibkeysram_seq.sv) is synthesisable SystemVerilog clocked by the macro's CLK.
It drives the macro's port on the falling edge of CLK, half a cycle ahead of the rising edge at
which the macro samples it, and hands the port to the host on a falling edge as well.

| port | direction | function |
|---|---|---|
| clk, rst_n | in | clock, and an asynchronous active-low reset with a synchronous release |
| wake | in | 1 powers the array, streams the key and then serves the host. 0 powers it down |
| host_ce, host_we, host_addr[4:0], host_wdata[7:0] | in | host access, passed to the macro once ready is high |
| host_rdata[7:0] | out | the macro's Q |
| ready | out | the key has been streamed and the host owns the port |
| key_byte[7:0], key_valid | out | one streamed word of the power-up response a cycle, words 0 to 31 in order |
| key_done | out | high for one cycle, together with word 31's key_valid |
| fail | out | RDY did not come within the time-out. Held until wake falls |
| pwr_en, ce, we, a[4:0], d[7:0] | out | the macro's inputs |
| q[7:0], rdy | in | the macro's outputs. rdy passes a two-flop synchroniser |

| parameter | default | meaning |
|---|---|---|
| MIN_OFF | 16 | cycles with PWR_EN low before it may rise again (320 ns at 50 MHz), counted from wake's fall and after reset |
| SETTLE | 4 | cycles from the synchronised RDY to the first read |
| RDY_TIMEOUT | 128 | cycles from PWR_EN's rise to fail (2.56 us, over twice the 1000 ns wake-up limit) |

PWR_EN rises only after the off count and once both synchroniser flops show RDY low, so RDY from
before a sleep is never taken for a new one. On a time-out PWR_EN falls with fail, so a dead
header is not left powered, and the next wake starts again with the whole off time.

| figure | result | run |
|---|---|---|
| sequencer bench, failed checks | 0 of 11090 | seqbench (Icarus, RTL), CI run of e87f9e8 |
| outputs unknown after reset | 0 of 36 bits, after reset in each of the 7 states | seqbench, CI run of e87f9e8 |
| setup slack, slow and fast, 5% derate | 1.720 ns (slow), 1.887 ns (fast) | seqflow, CI run of e87f9e8 |
| hold slack, slow and fast, 5% derate | 0.299 ns (slow), 0.125 ns (fast) | seqflow, CI run of e87f9e8 |
| routing violations | 0 | seqflow, CI run of e87f9e8 |
| cells, core area | 309 cells, 10048 um2 | seqflow, CI run of e87f9e8 |
| gate netlist in the macro's run | 0 stream errors, keys equal to the RTL's on both seeds | `make gates`, typ |

The bench drives the sequencer against a behavioural model of the macro's port that flags PWR_EN
rising inside the minimum off time, an access before RDY and any port change near the sampling
edge. Its cases are the power-up and stream of 32 words, a one-cycle sleep, reset in every
state, host writes and reads after ready, RDY stuck low, RDY late inside the time-out, and wake
falling while fail is up. The flow is the kit's stock OpenROAD flow with the slow and fast
Liberty corners, a 5% derate, and the macro's setup, hold and clock-to-Q (and CE's precharge
lead) as the delays of the ports that face the macro.

## Layout

The bitcell array is drawn by a klayout.db script under the kit's ordinary logic rules. The cell
is point-symmetric: half a turn about its centre maps every device, contact and wire of node q
onto those of node qb, so the layout adds no bias to the power-up decision. The n-channel devices
sit in columns at the cell edges and the p-channel devices in a shared n-well column in the middle,
with the wordline as one poly line through the middle of the row. A ring of dummy cells surrounds
the 16 x 16 cells, and tie rows above and below hold a substrate tie at every VSS line and a well
tie at every VDDA line.

| figure | value | source |
|---|---|---|
| bitcell | 2.45 x 2.15 um, 5.27 um2 | layout script |
| array with dummies, ties and buses | 44.8 x 43.5 um, 1967.9 um2 drawn | layout, signoff `gibkeysram_array.area_um2` |
| DRC (kit's main and maximal decks) and LVS | clean, match | `signoff run --release signoff/gibkeysram_array.toml` |
| LU.a, P+ active in NWell to an NWell tie, own measurement | 19.710 um (at most 20) | `make rules` |
| LU.b, N+ active to a substrate tie, own measurement | 19.710 um (at most 20) | `make rules` |
| space beside wide lines, own measurement | 0 violations, smallest 0.400 um | `make rules` |
| bitline wire load | 15.5 fF | extracted netlist |
| wordline wire load | 4.95 fF | extracted netlist |
| storage-node wire load, q against qb | 0.668 fF, equal within 0.0051 fF in every cell | extracted netlist |

Chip fill is kept off the macro by NoMetFiller (every metal) and by the no-fill layers of Metal4
to TopMetal2 over its outline. The no-fill layers of Activ, GatPoly and Metal1 to Metal3 are not
drawn, because the kit's Magic set-up reads them as obstructions and drops most of the extracted
coupling (the bitline read 0.22 fF with them). The kit's fill script, run on a test chip around the
macro, put no Activ, GatPoly or metal fill on it with the layers drawn. The dummy ring's nodes are
tied to the rails, so an edge cell sees a fixed node on one side. On Magic's netlist that gives
the corner cell r0c0 a power-up bias of 3.81 mV of pull-up tilt at 25 C and 1.2 V, 0.28 of the
pull-up pair's sigma, so it powers up one way in about 61% of devices (`make edge_bias` on the
array of c916e3b, nominal tt); the other edge cells measured lie within 2.6 mV.

![array](layout_array.png) ![four cells](layout_bitcell.png)
