Design review
=============

The table keeps every finding of the design review of the plan, and the cases of the second
review, with the fix in the design and the test or run that covers it. Where the covering part is
not built yet, the row says so, and the part stands on the pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - B1
     - A header gate pulled down by one starved current spends most of the wake-up before and after
       the Miller plateau, so the wake-up overruns 1 us at slow.
     - serious
     - The header steps its gate quickly to about VDD - abs(Vtp), starves only the plateau and
       clamps the gate to VSS once VDDA passes about 95% of VDD (cells/gibkeysram_header.spice).
     - The wakeup bench prints t_step_ns, t_plateau_ns, t_clamp_ns and rdy_margin_ns beside
       t_wake_ns at every corner (row wakeup). The header's own bench
       (``make header``) prints the same phases at every corner, and ``make crossings`` runs it
       with the bias resistor against the transistors (design notes, crossings of the ranges).
   * - B2
     - The locked rows need about 300 simulations, and a whole-macro run over several microseconds
       could take 40 min, far over a 30 min CI.
     - serious
     - Each bench is profiled at typical before it is committed and carries ``minutes`` where it
       needs more than the default. The planted fault is aimed at the write bench.
     - The README gives each bench's measured run time, and ``.ci/run`` prints the whole run's
       wall time. Still open: a macro run costs 55 to 65 min on one core (about 50000 timepoints
       of a circuit whose device evaluation takes 13 ms an iteration), so the ten macro runs of the
       function rows alone take about 600 core minutes and CI takes well over 60 min on eight
       cores. The profile and what was tried are in the design notes. The extracted array adds
       about 20% to every harness bench (with the coupling between unjoined nets split to VSS;
       about 60% without), also in the design notes. The macro bench now starts awake and has
       one power-up (37192 timepoints at typical against 48887), see V10.
   * - B3
     - The 15% flip limit alone does not make a usable key after BCH[255,21,111].
     - serious
     - The key failure target is 1e-6 at the worst point with noise, so p must stay at or below
       11.3%.
     - The model prints key_fail_log10 at the worst point with noise (an estimate from .noise),
       and its unit tests check the tail at p = 0.15 (1.94e-3) and p = 0.113. In the CI run of
       e87f9e8 it gave -10.6 and -9.0 at typ; at fs the model gave -3.7 and -4.7, over the
       budget; the cell trade found no cell under the leakage limit with margin that flips less
       (W10), so it stands open (pending key_fail_fs).
   * - B4
     - Scaling the whole cell leaves the noise-free flip fraction unchanged.
     - serious
     - The trade table holds a variant with another pull-up to pull-down mismatch ratio and one
       with another length, beside the chosen cell and its scaled neighbours.
     - ``make trade`` runs the chosen cell, the cell scaled up and down, another pull-up to
       pull-down mismatch ratio and another pull-up length through the snm, write, leak and model
       benches; the table is in the datasheet. The powerup bench runs on the kit cell's sizes and
       the cells between as well (W10), all but the short pull-up (pending trade_short_pull_up).
   * - B5
     - A 1.0/0.13 input pair needs about 112 mV of split, above the planned 100 mV, and the access
       budget did not add up.
     - moderate
     - SAE fires from a replica delay once the selected pair has split by at least 150 mV at slow.
     - The read bench prints split_mv at SAE. The sense amplifier's own bench
       (benches/sa_offset.sp) gives its offset and delay. The offset over mismatch samples of the
       amplifier alone is not run yet.
   * - O1
     - Address and data bypass the input latches, so a change while CLK is high moves the wordline
       or the written value.
     - serious
     - The control block latches CE, WE, A[4:0] and D[7:0] at CLK rise and drives the decoder and
       the write drivers from the latched copies.
     - The macro bench changes A and D a quarter cycle after each rising edge (row function_typ
       and function_all).
   * - O2
     - With the bitlines precharged during the race, the access devices enter the power-up
       decision, and a gated clock gives another race.
     - moderate
     - HOLD (CLR or not RDY) keeps every bitline at VSS until RDY whatever CLK does. The macro,
       wakeup and powerup benches share one harness with the control block and a running clock.
     - The macro bench checks the streamed bits against the cell nodes. The guard bench with
       the clock stopped across a sleep (``make guards``, benches/guard_clock_stopped.sp) shows no
       wordline in the race; the powerup bench with CLK stopped against CLK running is not built
       yet.
   * - O3
     - Timing each Q bit to its own final level passes a read that returns wrong data.
     - moderate
     - Each bit is timed to the level that the pattern expects, a bit that never gets there gives
       20 ns, and read_errors is printed beside t_access_ns (measure/read.py).
     - tests/test_read_measure.py: a stuck bit, a swapped edge and a known Q edge with its delay.
   * - L1
     - A slow detector on the ramping gate can make RDY cross more than once, RDY gating WLEN
       directly gives a runt wordline, and the sequencer never met the transistor macro.
     - serious
     - RDY is a latch set once per power-up and cleared only while PWR_EN is low. The control
       block samples RDY at CLK rise. The sequencer synchronises RDY in two flops and runs inside
       the macro's ngspice run through d_cosim with Icarus.
     - The macro bench prints rdy_edges and compares the streamed bits with the cell nodes. The
       guard bench with the clock stopped (``make guards``) holds CE high across the RDY edge, and
       the first wordline rises at the second clock rise after RDY (t_first_wl_ns).
   * - L2
     - A model built from the mismatch spread alone predicts no noise-free flips.
     - serious
     - The model finds each cell's decision offset at the enrollment point and at the four points
       with one draw and predicts the flips from the fitted correlation.
     - The model (model/) and its unit tests, a synthetic correlation with a known flip fraction
       and the worst point in both orders among them. The goal model_agreement_pp was met in the
       CI run of e87f9e8: the model gave 3.444% at typ against 3.711% from the transistors.
   * - L3
     - After RDY the header gate is held by nothing but off devices and drifts up in retention.
     - moderate
     - The latched RDY drives a clamp that holds the gate at VSS until PWR_EN falls.
     - The header bench (benches/header.sp) prints the gate voltage after RDY. ``make retention``
       holds the header and the extracted array for 1 ms at fast and fs (1.32 V, 85 C): the gate
       stayed within 0.20 mV of VSS and RDY at 100% of VDD, and the target fails on any hold
       fault.
   * - R1
     - A short power-off can end the clear before VDDA and the cells reach 0 V, and a sequencer
       that takes a stale synchronised RDY streams an old byte 32 times.
     - serious
     - The sequencer holds PWR_EN low for at least 16 cycles (320 ns at 50 MHz), also after its
       reset, and until its synchronised RDY is low. The macro bench powers down through the
       sequencer.
     - Row function_typ, met on both seeds in the CI run of 6636793. The header bench
       (``make header``) clears the array within 3.9 to 6.9 ns of PWR_EN falling at all five
       corners, against the 320 ns minimum low time.
   * - R2
     - If the clear fails, the cells come back with the last data written, and no bench sees it.
     - serious
     - The powerup_repeat bench stores a checkerboard, powers up, stores the inverse, powers down
       through PWR_EN for the minimum off time and powers up again. Any differing bit counts as a
       flip.
     - Bench powerup_repeat, row powerup_clear (at most 0% at typical, two seeds). On the
       schematic one cell of 256 differed at seed 2; on the extracted array both seeds gave 0%
       in the CI run of 6636793, so the row is met. The macro bench now has one power-up,
       after stored data, and checks its stream against the cell nodes.
   * - R3
     - The macro bench moves A and D a quarter cycle after the edge, so a hold time longer than
       the sequencer's launch delay is never seen, and the sequencer's flow does not know the
       macro's hold time.
     - serious
     - The macro's setup, hold and clock-to-Q times are to be measured at every corner and used
       as the input and output delays in the sequencer's OpenROAD constraints.
     - ``make timing`` measures setup and hold of each input group on the control block and
       clock-to-Q on the whole macro at every corner (design notes and README). The sequencer's
       flow (flow/constraint.sdc) takes the worst of them, and CE's measured precharge lead, as
       its port delays. Rows sequencer_setup and sequencer_hold were met in the CI run of e87f9e8
       (1.720 and 0.125 ns).
   * - V1
     - In the macro bench at fast every read returns the next word, because the logic in the
       co-simulation sees a Q edge less than 1 ns after CLK in the same tick as that edge.
     - serious
     - Q enters the logic through its own bridge 2 ns late, so a Q edge always reaches the logic
       in a later tick than the CLK edge that launched it (benches/harness_digital.spice).
     - Row function_all: in the CI run of c62908a fast seed 1 ended with 0 errors; fast seed 2
       stopped in ngspice after its first 32 reads, all right.
   * - V2
     - The checkerboard written by the macro bench is column stripes, so a fault on A1 to A4
       reads back right.
     - serious
     - 0xFF where A1 xor A0 is 1, else 0x00, then the inverse, so every cell differs from its
       four neighbours; the cell nodes are taken after each write pass.
     - Macro bench: write_errors counts the cells that differ from each pass's pattern, beside
       the read and stream errors (tests/test_macro_measure.py has a write to the wrong row).
       Typical seed 1 gave 0 errors in a scratch run of the working tree before 1a53304.
   * - V3
     - The sampled RDY falls only on a clock edge, so a stopped clock or a power-down in
       mid-access can open a wordline in the race or while CLR holds every wordline high.
     - serious
     - The three RDY sampling latches are cleared while HOLD is set, and WEN is gated by HOLD.
     - ``make guards``: guard_clock_stopped (wordline in the race under 0.6 mV, against 1.22 V
       with the old control block) and guard_power_down (WEN off 0.3 to 0.7 ns after PWR_EN
       falls, against 8.3 ns), typ, slow and fast, judged by measure/guard.py.
   * - V4
     - Retention leakage is over the limit at fast, because precharged bitlines put the supply
       across one access device of every cell.
     - serious
     - The bitlines are precharged only in the CLK low phase ahead of an access (CE high) and
       float when idle.
     - The leak bench (row retention_leak) and the drawn array's own bench (row
       array_retention_leak) hold the array as the macro leaves it when idle: 274.0 and
       276.4 nA at fast on the extracted array, against 300 nA.
   * - V5
     - One cell at seed 2 of powerup_repeat, and 8 bits between the macro bench's two power-ups,
       show the clear not clean.
     - moderate
     - No surviving data was found once the response was converged. The macro bench now has
       one power-up after stored data, checked against the cell nodes, and powerup_repeat runs
       at the powerup bench's tolerances.
     - powerup_repeat: 0% on both typical seeds with the clock running across the sleep (CI run
       of 4f4cee2), and 0% at every corner on seeds 30001 and 30002 with the clock stopped
       across it (``make robustness``, design notes).
   * - V6
     - The gate-low detector feeds the RDY latch through a chain in its high-gain region.
     - serious
     - Each detector has positive feedback (keepers on GATE_DOWN and DET, a NOR latch for VOK)
       and gives one edge until PWR_EN falls. At the old settings part of the finding was the
       integration jumping the READY latch (design notes).
     - ``make header``: one transition of STEP_SEEN, GATE_LOW, VOK and RDY per power-up at all
       five corners, with its time.
   * - V7
     - The replica uses 0.20/0.15 um stacks against the cell's 0.15/0.13 um access devices.
     - moderate
     - The replica stacks and loads copy the cell's read path.
     - Read bench at every corner: 0 read errors, split at SAE 237.7 to 290.5 mV.
   * - V8
     - Harness runs stop in ngspice (18 of 62 in the CI run of 2f69076).
     - serious
     - Partly mended. The logic no longer acts on a delay of its own: its quarter-cycle events
       follow a digital delay of CLK in ngspice, so d_cosim never cuts the analog step back to
       an output made ahead of it. The power-up race takes its steps from a step limiter that is
       fast only from PWR_EN's rise to RDY (benches/harness.spice). The macro bench puts
       100 Gohm from every node to ground, which carried the access at slow seed 1 that had
       stopped. Still open: two wakeup runs on further seeds stopped in the race.
     - Wakeup bench at slow and sf, two seeds, nine settings tabled in the design notes (4 of 4
       complete at the bench's tolerances with 0.25 ns race steps). CI run of 4f4cee2: every
       harness run completed except the macro at slow seed 1 (2331.6 ns). With the shunt, all
       ten macro runs on seeds 1 and 2 (scratch) and on seeds 30001 and 30002 (``make
       robustness``) completed with 0 errors; 8 of 10 wakeup runs there completed (pending
       harness_stops). The design notes table the attempts.
   * - V9
     - The power-up response moves by 1 to 10 bits with step control.
     - serious
     - The powerup bench runs at half the default relative tolerance (``reltol=5e-4``); at the
       default it differed from a tighter run in up to 3 cells, and a smaller step cap did not
       help (design notes, convergence of the power-up response).
     - ``make convergence`` (benches/powerup_reference.sp, ``reltol=1e-4`` and a 50 ps cap) at
       typ, slow and fast, 85 C and 1.32 V, two seeds: at most 1 differing cell, with and without
       the KLU solver. powerup_repeat takes the same relative tolerance and 0.25 ns steps through
       its race; it has no reference run of its own.
   * - V10
     - CI does not fit once every run completes, about 880 core minutes against eight cores.
     - serious
     - The macro bench starts awake (a quarter fewer timepoints), and the control block's
       clock stands still while HOLD is set. The macro bench runs at ten times the charge
       tolerance and twice the relative one, with 0.05 ns steps through its race and KLU (about
       half the timepoints of its accesses); the wakeup and powerup_repeat benches take 0.25 ns
       steps only through the race, powerup_repeat stops at RDY, the powerup bench uses KLU, and
       the corners of ``make crossings`` left the CI's configuration (two read runs fewer).
       powerup_repeat, which signoff starts last, stops the bench clock across the sleep and
       uses KLU (a quarter fewer timepoints, 27% less time an analysis).
     - ``.ci/run`` prints its wall time: 5352 s (89.2 min) for e87f9e8 with every run complete,
       with the model, the sequencer's bench and flow and two more planted faults added since
       3007e97 (4637 s, 77.3 min); within 90 minutes and over the 60 minute aim. The measured
       cost of each setting is in the design notes.
   * - W1
     - The dummy ring's nodes are tied to the rails, so an edge cell has one node beside a fixed VSS
       node and the other beside a racing cell (at r0c15 q - qb is -0.051 fF to VSS), while the
       benches move that coupling to VSS and never see it.
     - serious
     - Live dummy cells (wordline at VSS, nodes free, on VDDA), or a measured bias that is small
       against the spread of the decision.
     - ``make edge_bias`` (benches/edge_bias.sp, measure/edge_bias.py) on Magic's netlist of the
       array, nominal tt, a 200 ns VDDA ramp: the pull-up tilt at which a cell powers up either
       way, bisected to 0.1 mV, edge cell against r7c7 with the other cells on a fixed draw and
       its inverse. Before the repair: r0c0 +3.81 mV at 25 C, 1.2 V and +3.28 mV at 85 C, 1.08 V
       (0.28 and 0.24 of the pull-up pair's 13.58 mV sigma, 61% ones in place of 50%), r7c15
       -2.59 and -2.22 mV, r0c15 -1.66 and -1.41 mV, r15c0 +1.34 and +1.22 mV, r0c7 +1.06 and
       +0.94 mV. Not small against the spread at the corner cells; the live dummy ring is not
       built yet (pending edge_cells).
   * - W2
     - The race benches simulate the extraction with every coupling between unjoined nets moved to
       VSS. On Magic's netlist the powerup bench moved 1 to 12 cells and the flip figure by up to
       2.3 points.
     - serious
     - The race benches run on Magic's netlist, or on a simplification shown within 2 cells of it.
     - Not built yet (pending lumped_race).
   * - W3
     - With RDY held low the sequencer waits with PWR_EN high for ever and no output says so.
     - serious
     - A time-out counted in cycles (RDY_TIMEOUT, at least twice the wake-up limit at 50 MHz)
       raises the output fail and drops PWR_EN. fail holds until wake falls, and the next wake
       tries again after the minimum off time.
     - The sequencer bench (rows sequencer_bench and sequencer_reset) holds RDY stuck low, RDY late
       but inside the time-out, and wake falling while fail is up: 0 failures in 11090 checks and
       no unknown output in the CI run of e87f9e8, and the same on the flow's gate netlist
       (``make gates``).
   * - W4
     - The bitlines are precharged only in the CLK-low phase with CE high, so CE's real setup is
       the precharge's lead, not the latch's -0.041 ns of the timing table.
     - moderate
     - The shortest CE lead that still reads right from the lowest bitline start is measured at
       slow and sf and given to the sequencer's constraints (0.55 ns), and the sequencer
       launches CE half a cycle ahead of the edge.
     - ``make ce_lead`` (benches/ce_lead.sp): 0.532 ns at slow for the first access after RDY,
       0.433 ns at slow after a write, 0.377 and 0.327 ns at sf, nominal models. The timing
       table of the datasheet carries it, and row sequencer_setup is met with it.
   * - W5
     - No fill exclusion is drawn, so chip fill can land on the cells off their pitch.
     - moderate
     - NoMetFiller (every metal) and the no-fill layers of Metal4 to TopMetal2 over the whole
       outline. The no-fill layers of Activ, GatPoly and Metal1 to Metal3 are left out: the kit's
       Magic set-up reads them as obstructions, and with them the extracted bitline fell from
       15.53 to 0.22 fF.
     - ``signoff run signoff/gibkeysram_array.toml --only drc,lvs``: DRC clean, LVS match, and the
       extraction unchanged. The kit's fill script on a test chip around the macro put no fill of
       any layer on it with these layers, where without them Metal1, Metal3 to Metal5 and both top
       metals landed. The layout plot draws the outline.
   * - W6
     - The write bench's bitline (7.2 fF) and the replica bitline (10 fF) kept their estimates,
       where the extracted bitline is 15.5 fF.
     - moderate
     - The write bench takes the extracted wire load, 15.5 fF (Magic's netlist: BL0 15.53 fF, of
       which 10.43 to VSS, 3.07 to VDDA and 1.93 to cell nodes). The replica bitline keeps 10 fF
       for now.
     - ``signoff sim signoff/gibkeysram.toml write --corner typ,slow,sf``, 40 samples: worst
       0.567 ns at slow (0.471 before), 0.484 at sf, 0.362 at typ; the write row of the CI run
       repeats it. With the replica at 15.5 fF the read bench met its rows (access 1.969 ns at slow
       against 1.927, split at SAE 293.4 against 257.3 mV), but in the CI run of facb4a1 the macro
       bench at fast, seed 2, stopped at 3.057 us with "timestep too small", so the replica went
       back to 10 fF (pending replica_load).
   * - W7
     - LU.a is not measured by the project's rule script, and LU.b has 0.29 um left.
     - minor
     - The rule script also measures LU.a (P+ active in NWell to a contacted NWell tie, kit rule
       20 um), and prints a fail line when it is broken.
     - ``make rules``: LU.a 19.710 um, as LU.b. tests/test_layout_rules.py holds hand-made
       layouts with known reaches, a well without a tie and the worse of two wells in either
       order; with the tie row dropped (tests/faults/tie_row_dropped.patch) LU.a reads 39.210 um
       and fails.
   * - W8
     - The sleep current (PWR_EN low) is given nowhere, although the radio spends most of its
       time there.
     - minor
     - benches/sleep.sp powers the macro up through PWR_EN, takes PWR_EN low and prints the
       current from the macro's supply pin once the clear has discharged VDDA.
     - ``make sleep`` (nominal models): 19.6 nA at typ and 1383 nA at fast, with VDDA at 0.002
       and 0.22 mV and the current settled within 2.7% and 0.02% over the last microsecond. The
       datasheet gives it beside the retention leakage (276.4 nA at fast).
   * - W9
     - The wordline driver's comment counted 16 access gates where a row has 32 plus 4 dummy
       gates.
     - minor
     - The comment now counts 32 access gates, 4 dummy gates and the drawn wire.
     - Read in cells/gibkeysram_decoder.spice. No simulation changes.
   * - W10
     - The kit's own SRAM cell flipped in 1.6 to 4.3% of the cells where this cell flipped in
       3.5 to 9.0%, but its array leaked 434 and 442 nA at fast, over the limit.
     - serious
     - The cell is to be chosen from a transistor-level trade that includes the kit's cell and
       cells between the two, taking the fewest flips at the worst point that meets every binding
       row with margin.
     - ``make trade`` on 660930c: the kit cell's sizes, the kit's widths with the long pull-up and
       the short pull-up beside the chosen cell and its neighbours through the snm, write, leak
       and model benches, and the powerup bench on four draws at typ and fs, (85 C, 1.08 V) and
       (-40 C, 1.32 V), for five of them (datasheet, cell trade). Worst flips 4.30% for the kit's
       cell (468.6 nA), 8.59% for the kit's widths (298.8 nA) and 12.50% for the chosen cell
       (281.1 nA). The chosen cell stays, as the only one under 300 nA with margin. The short
       pull-up's powerup runs were not made (pending trade_short_pull_up).
   * - W11
     - The write bench took each wordline's first rising crossing, and a start-up glitch can come
       first.
     - moderate
     - measure/write.py starts each write at the first rising crossing inside the row's own
       window, from the waveforms that the deck writes.
     - tests/test_write.py: a clean write with a known time, a glitch that the old rule would
       have read as 10 ns, a cell never written, two rows in both orders, and a missing or garbled
       table, which fails. The write row of the CI run uses it.
   * - W12
     - The race benches' save, split and initial-condition lines spell the extracted node names,
       so the powerup bench records nothing on the schematic array.
     - minor
     - The schematic array is typed out flat from the bitcell's devices (scripts/gen_array.py),
       so each cell's storage nodes carry the names that the extraction gives them, and one set
       of generated save, split and initial-condition lines serves both netlists.
     - ``signoff sim signoff/gibkeysram.toml powerup --schematic --corner typ --samples 2 --at
       temp=85 --at vdd=1.08``: both runs complete with every cell resolved (5.859 and 6.250%
       flips). The leak bench, whose stored pattern uses the same lines, gave 3.50 to 3.53 nA on
       the extraction and 3.70 to 3.76 nA on the schematic at typ. tests/test_gen_array.py
       checks the typed-out names and a garbled bitcell.
