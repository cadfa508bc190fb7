====================================
dabram design review of the plan
====================================

1 Scope
=======

The plan of the macro was reviewed twice against the specification before
design work, by reading and arithmetic only. The first review found the eight
cases R1 to R8. A second review added the cases S1 to S5, which were then
simulated on the first transistor-level cut where a circuit existed. The first
cut itself was then reviewed with the revised plan, which added the cases L1
to L8, and the drawn macro with its model and self-test added the cases D1
to D17, of which D1 to D7 and D13 to D17 are listed here. Each case
below gives the failing case, its severity, the fix or the reason for none, and
the test or run that covers it. Runs named here are recorded in section 3.

2 Cases
=======

The table below lists every case of the reviews.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Write bitlines returned to both-low while the far WWL was still high,
       erasing the written row; WWLEN before the address settled glitched the
       old row.
     - blocker
     - dabram_wdrv drives WBL/WBLB from the data flops at all times, and the
       data flops are clocked only on write edges. WWLEN rises one delay cell
       after the write flop, past the predecoder.
     - Bench ``write`` (real control, decoder and header, far cell read back
       after WWL falls) at tt, and by hand at ss and fs; ``function`` at every
       corner.
   * - R2
     - Precharge resumed while SAE was high and the far RWL on, so an open
       latch read 1 on every 0.
     - serious
     - PREB is the OR of RWLEN, SAE and the replica far-end RWL. The sense
       latch cuts RBL off on the rising edge of SAE and regenerates.
     - Bench ``sense`` (precharge re-enabled while SAE is high, value checked
       after SAE falls); ``trim`` at sf and ss; ``read_energy`` at tt.
   * - R3
     - The model counted the wordline delay twice.
     - serious
     - Model access is CLK to RWLEN, plus START to SAE, plus SAE to Q, each
       from a block run at the corner.
     - Bench ``model`` at every corner (row model_agreement).
   * - R4
     - The kept trim margin lies between one and two steps; a tracking step
       spread pushed ss access to 19 to 21 ns.
     - serious
     - Code 000 is a tracking base delay; the seven steps are long-channel
       starved stages with a small spread over corners.
     - Bench ``sedelay`` (step at every corner); ``trim`` prints the first
       correct code, the kept code and the step.
   * - R5
     - The step floor ignored the latch lead, untested read stacks and the
       trim temperature.
     - serious
     - Step floor 2.6 ns at the fastest 0.8 V point; read rows at 0 C and
       70 C at every corner.
     - ``trim`` at both temperatures; the mismatch trim run at ff
       (``make trim-mismatch``).
   * - R6
     - The self-test wrapper had no reset and Q was unknown after reset.
     - serious
     - RST_N, a rising-edge TEST_START and Q held at 0 until the first read.
     - Bench ``bist``: the reset test (row bist_reset), a second TEST_START
       during a test and a reset during a test (row bist_bench).
   * - R7
     - The CPU budget overran the 30-minute CI aim.
     - serious
     - Benches run short patterns; the write sample and faults aim at short
       benches.
     - The CPU time of each bench at tt is recorded in the README.
   * - R8
     - The standby line for control was too small.
     - minor
     - Control 8 nA, array 8 nA, total 32 nA of 40 nA.
     - ``standby`` prints the current of each block from split supplies.
   * - S1
     - Sign-off trimmed again at each temperature, while a production part
       keeps its 27 C code, so a drift at 0 C or 70 C was never checked.
     - serious
     - ``trim`` searches at 0.8 V and 27 C and measures access and margin at
       the row's own temperature with that code held.
     - ``trim`` at 0 C and 70 C at every corner (rows read_access and
       sense_margin). The added step floor for the drift is not built: the
       step spread is on the pending list.
   * - S2
     - The write row was not tied to the macro's own wordline pulse and float
       window.
     - serious
     - ``write`` uses the real control, decoder and header, including their
       mismatch samples, and counts a write only if all 16 cells hold the new
       data after WWL falls.
     - ``write`` at sf, 0 C and 70 C, 30 samples (row write_time).
   * - S3
     - Rows 0, 5, 10 and 15 never exercise 12 of the 16 decoder rows, so a
       predecode wiring slip passes.
     - serious
     - A decoder bench steps all 16 addresses and checks that only the
       addressed RWL, WWL and header gate respond.
     - ``rowdec`` at every corner (own row rowdec_decode); the planted fault
       ``rowdec_row1_predecode``.
   * - S4
     - Standby current depends on the stored data, and the bench left it
       undefined.
     - serious
     - The standby state is 15 rows holding the complement of the last
       written word, in both polarities; the larger current is the figure.
     - ``standby`` at tt (row standby_current).
   * - S5
     - The model could trim to another code than the transistors, hidden by
       simulating the transistors at the model's code.
     - serious
     - The model's read criterion uses RWLEN to RWL plus RWL to the earliest
       SAE that still reads right, measured on the column, and its trimmed
       access is compared with the transistors at the code their own search
       keeps.
     - Bench ``model`` at every corner prints both kept codes (row
       model_agreement).

   * - L1
     - The whole macro did not finish its pattern at ss: ngspice stopped at
       645 ns in a read, and another deck at 8.2 ns during the start.
     - serious
     - Two causes, both in the numerics: floating read stacks of unselected
       cells driven below ground by RWL, and the control's flops balanced at
       mid-rail after the start from ``uic``. The macro benches set
       ``rshunt=1e12`` (not standby) and start every flop and output latch
       from ``.ic``.
     - ``function`` at every corner (rows function and function_tt).
   * - L2
     - The function bench reused one measure for 128 bits and read_energy two
       for 16 outputs, each listed in may_fail.
     - serious
     - Every measure has its own name, no bench lists one in may_fail, and
       read_energy prints its figure only when all 16 outputs fell.
     - ``function`` at every corner; ``read_energy`` at tt.
   * - L3
     - The trim step was 1.94 ns at ff, 0.8 V, 0 C, under its floor.
     - serious
     - Wider long starving devices, one trip inverter a step and a one-hot
       tap select (doc/notes/sedelay-design.md). The floor of 2.6 ns holds
       the 2 ns margin, the latch lead and the drift from the 27 C trim.
     - ``sedelay`` at every corner, 0.8 V, 0 C and 70 C (own row
       sedelay_step_floor).
   * - L4
     - PREB rose after the far RWL at ss, so precharge and read stack
       conducted together at the start of every read.
     - minor
     - PREB rises on the read flag, a settle delay and an AND ahead of RWLEN,
       and still falls only once SAE and the replica RWL are low.
     - ``trim`` prints the PREB lead at every corner (own row preb_lead);
       ``read_energy`` at tt before and after, section 3.
   * - L5
     - The read column had no mismatch run, and the trim took its trip from
       another sense instance, another draw.
     - serious
     - A column bench under 30 fixed-seed samples at the fastest 0.8 V point
       takes the trip from the deciding latch by a DC sweep in the same run.
       The trim search under mismatch sweeps the same latch in a run of its
       own with the same netlist and seed, so the same draw. At nominal, where every
       sense instance is the same device, the trim search takes it from a
       one-instance deck, because the whole trim circuit's DC operating
       point was lost at sf, 0 C.
     - ``column`` at ff, 0.8 V, 0 C (own row column_spread); the recorded
       trim mismatch run at ff (``make trim-mismatch``), 30 of 30 samples,
       kept margin 3.645 ns at worst.
   * - L6
     - Mirrored half rails become wide lines in the core, so a leaf clean
       alone fails wide-line spacing once placed.
     - serious
     - Lines beside shared edges are spaced by the wide-line rule; DRC and
       LVS run on a mirrored 2 x 2 tile and on the cell, sense and driver
       stack as well as the core, and the project's own script measures the
       wide-line spacing, which the kit's deck misses where both lines are
       wide (doc/notes/kit-drc-gaps.md).
     - dabram_core configuration (core, tile, stack); own row kit_rules.
   * - L7
     - Wire loads lost, doubled or frozen once the leaves are drawn.
     - serious
     - The leaves lost their estimates; the sense and driver benches list
       the bitcell's layout; only 2 fF stubs of SAE and PREB stay outside the
       core; the write bitlines' wire over the sense column is added where no
       leaf holds it. Extracted capacitors do not follow the capacitance
       corner.
     - doc/notes/extracted-wire-loads.md; pending row
       extracted_cap_corner.
   * - L8
     - The CPU budget was already spent.
     - serious
     - The write bench ties RBL to VDD in place of 16 sense columns; the
       whole-macro runs finish without retries. ``make check`` prints its CPU
       time.
     - The CPU and wall time of ``make check`` in the README.
   * - D1
     - Whole-macro verdicts depended on the solver: at code 001 the
       function bench read 120 of 128 bits at ff under the trapezoidal
       method, and a longer sequence stopped at fs and ff.
     - serious
     - The trapezoidal method rang on fast nodes once its step grew to
       1 ns and moved undriven cells into their other state in one step
       (doc/notes/latch-flips-under-trap.md). The function benches run
       under the Gear method, and each run counts every one of the 256
       cells that holds a wrong value at its end.
     - ``make solver-check`` (doc/solver-check.rst); own row
       function_cells at every corner.
   * - D2
     - No CI bench ran the whole macro at the code that the trim search
       keeps.
     - serious
     - The function, function_tt, read_energy and standby benches take the
       kept code 001 from one constant of the deck generator.
     - Rows function, function_tt, read_energy, standby_current;
       ``make random-sequence`` (doc/random-sequence.rst).
   * - D3
     - Delay-line nodes rose up to 0.28 V above a 1.32 V supply.
     - serious
     - The starving devices are 0.2 um by 2.5 um on twice the load, S sits
       above MSEL in the SAE gate, and a gate capacitor takes the charge
       left on the stack node (doc/notes/sedelay-design.md). The inner
       wires carry estimated loads.
     - Own rows sedelay_over_vdd and sedelay_under_vss at 0.8 V and
       1.32 V, 0 C and 70 C, every corner.
   * - D4
     - Couplings between abutted leaves were in no simulated netlist: the
       WBLs of mirrored columns ran 0.21 um apart (15.4 fF), and VVDD and
       RWL of mirrored rows coupled 7.2 fF and 4.4 fF.
     - serious
     - The core is redrawn so that only rails face a neighbouring cell
       (doc/notes/redrawn-core.md). The write bitlines run through the sense
       leaf, so no signal wire is drawn in the core cell itself. The driver's
       bench writes the neighbour column with the opposite data.
     - Own rows coupling_over and coupling_under (5 % max) in dabram_core;
       wdrv_edge with the neighbour written opposite at every corner.
   * - D5
     - RBL carried 19.0 fF of wire, 11.0 fF of it to its own WBLB, and read
       energy was 0.966 pJ against 1 pJ.
     - serious
     - RBL lies 0.6 um from every other Metal2 line of its cell and 1.4 um
       from the mirrored column's RBL, on a 2.48 um cell instead of 2.87 um.
       The read_energy bench prints each block's energy from split supplies.
     - read_energy with its split; RBL, SAE and PREB capacitance in the
       README beside the first core's.
   * - D6
     - The latch's wiring coupled WWL four times harder into QB than into Q.
     - minor
     - The latch's wiring is mirrored, and Q carries the mirror image of
       QB's run past the write wordline stack. VVDD still couples 2.4 times
       harder into QB (listed in signoff/pending).
     - The couplings printed from the cell's extraction in the README;
       hold_snm and write_time.
   * - D7
     - Extracted capacitors do not follow the capacitance corner, and the
       crossing of the schematic blocks stood in for them.
     - serious
     - The 'tool:' row quotes what the key ``extracted`` refuses. The
       recorded run ``make cap-corner`` signs off leaves whose capacitors are
       scaled by 1.1 at ss and by 0.9 at ff, through configurations of their
       own under records/.
     - ``make cap-corner`` (doc/cap-corner.rst).
   * - D13
     - The margin counted the latch's own lag past the trip as slack.
     - minor
     - The trim bench also gives SAE past the earliest SAE at which the
       deciding latch, on its own column, still reads the 0.
     - Printed row sense_margin_decision; ``make trim-hold`` at 1.32 V
       (doc/trim-hold.rst).
   * - D14
     - Most periphery MOSFETs took the kit's default junction areas.
     - minor
     - Every MOSFET of the hand-written schematics carries as, ad, ps and
       pd for a compact layout (doc/notes/junction-areas.md).
     - Every row at every corner after the change.
   * - D15
     - The README said that only the project's rule script catches the
       planted layout fault, which the kit's deck flags as M1.e too.
     - minor
     - The planted layout fault is a pair of wide supply straps 0.22 um
       apart on Metal2, which the kit's deck passes. The first fault has no
       counterpart in the redrawn cell (doc/notes/redrawn-core.md).
     - The fault of kit_rules_wide_space in the sign-off run, and the kit's
       deck run on the patched core.
   * - D16
     - CI spent 207 CPU-minutes.
     - minor
     - The model bench runs the sense deck without its lead bisection,
       which the model does not use.
     - The CPU time of ``make check`` in the README.
   * - D17
     - The documents said any rising TEST_START edge starts the self-test; a
       rise before the first rising CLK edge after reset starts none.
     - serious
     - README, datasheet and trim procedure state the rule.
     - No run; logic unchanged.

3 Recorded runs
===============

The runs below were made on the schematic netlists up to L8, and from D1 on with the drawn leaves extracted and
the decoder, delay line and control as schematics unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Case
     - Run
     - Result
   * - R1
     - ``signoff sim signoff/dabram.toml write --corner tt --samples 0``
     - All 16 cells of row 15 hold FFFF after WWL falls; written in 0.32 ns,
       WWL 14.1 ns.
   * - R1
     - ``scripts/spicerun bench/write.sp --corner ss`` and ``--corner fs``
     - ss, 0 C: all 16 held, 0.42 ns, WWL 18.2 ns. fs, 70 C: all 16 held,
       0.22 ns, WWL 13.5 ns.
   * - R1
     - ``signoff sim signoff/dabram.toml write`` (sf, 0 C and 70 C, 30
       samples each)
     - Mean plus 3 sigma 0.42 ns at 0 C; every sample held its data.
   * - R2
     - ``scripts/spicerun bench/sense.sp --corner tt``
     - Reads of 0 and 1 correct with precharge turned back on while SAE is
       high (read0_ok = 1, read1_ok = 1); SAE to Q 0.98 ns.
   * - R4
     - ``scripts/spicerun bench/sedelay.sp`` at tt, ss, sf, fs and ff at
       0.8 V
     - Step 1.94 ns at ff, 0 C and 3.82 ns at ss, 0 C: a spread of 1.97
       against the 1.35 of the plan. The rows read_access and sense_margin
       are still met at every corner; the spread stays on the pending list.
   * - R3, S5
     - ``signoff sim signoff/dabram.toml model`` at every corner, 0.8 V
       (extracted leaves)
     - Model and transistors each keep code 001 at every corner; model
       access within 3.08 % of the transistors' (largest at ff, 70 C).
   * - R6
     - ``signoff sim signoff/dabram.toml bist``
     - failures = 0 and unknown_outputs = 0; TEST_DONE 803 cycles after
       TEST_START, unchanged by a second request during the test; every
       memory double with a stuck-at, transition, coupling or decoder fault
       fails the test.
   * - R8
     - ``signoff sim signoff/dabram.toml standby --corner tt``
     - 19.26 nA with ones written last, 18.60 nA with zeros: control 7.69,
       decoder 3.42, array 3.38, delay line 1.12, columns 3.65 nA. Control
       is just under its 8 nA line with the write delay chain on the main
       supply.
   * - L1
     - ``signoff sim signoff/dabram.toml function`` (five corners, trapezoidal
       method) and the clean-clone sign-off run of commit 4458bd5
     - 128 of 128 bits at every corner with the drawn leaves extracted. The
       causes and the runs that found them are in doc/notes/function-at-ss.md.
   * - L2
     - Clean-clone sign-off run of commit 4458bd5
     - No bench lists a may_fail; read_energy 0.966 pJ with all 16 outputs
       fallen.
   * - L3
     - ``signoff sim signoff/dabram.toml sedelay``
     - Shortest step 2.93 ns at ff, 0.8 V, 0 C; longest 5.30 ns at ss, 70 C.
   * - L4
     - ``scripts/spicerun bench/read_energy.sp --corner tt`` with PREB from
       RWLEN and from the read flag; trim at every corner
     - 0.5926 pJ before and 0.5931 pJ after on the schematic; PREB leads RWL15
       by 0.75 ns to 1.70 ns at 0.8 V over the corners.
   * - L5
     - Clean-clone sign-off run of commit 4458bd5 (column, 30 samples at ff,
       0.8 V, 0 C)
     - Sigma of RWL to the earliest deciding SAE 0.117 ns against the 0.49 ns
       bound.
   * - L5
     - ``make trim-mismatch`` on commit 24311f7 (trim search at ff, 0.8 V,
       0 C, 30 samples)
     - Every sample kept code 001; kept margin 3.645 ns to 4.404 ns, sigma
       0.162 ns, against 2 ns.
   * - L6, L7
     - Clean-clone sign-off run of commit 4458bd5 (dabram_core, dabram_sense,
       dabram_wdrv, dabram_bitcell and the rule rows)
     - Zero DRC errors and an LVS match on every drawn cell, tile and stack;
       LU.b 4.56 um; no wide-line violation; wire against estimates in
       doc/notes/extracted-wire-loads.md.
   * - L8
     - Clean-clone ``make check`` of commit 4458bd5
     - 195 CPU-minutes and 49 minutes of wall time on 8 cores.
   * - D1
     - ``signoff sim signoff/dabram.toml function --corner ff --schematic``
       at code 001, trapezoidal method, 1 ns steps (before the fix)
     - 120 of 128 bits and 52 of 256 cells wrong at the end; the causes and
       the cuts that found them are in
       doc/notes/latch-flips-under-trap.md.
   * - D1, D2, D3, D14
     - Clean-clone sign-off run of commit ec39e66 (Gear method, 0.1 ns
       steps, KLU, code 001)
     - function 128 of 128 bits and function_cells 0 at every corner; the
       delay line's inner nodes at most 0.074 V above VDD and 0.071 V below
       VSS over five corners, 0.8 V and 1.32 V, 0 C and 70 C; shortest step
       2.84 ns; rowdec_decode 768 at every corner; read energy 0.941 pJ and
       standby 19.78 nA at code 001.
   * - D1
     - ``make solver-check`` on commit 16eb0fc
     - All 20 runs (trapezoidal and Gear, reltol 5e-4 and 1e-4, five
       corners) read the same 128 bits, and no cell flipped.
   * - D1
     - ``make solver-check`` on commit 02337a1 (redrawn core)
     - 19 of 20 runs read the same 128 bits with no cell flipped; Gear at
       reltol 5e-4 stopped at ff at 331.02 ns, so the function benches take
       the trapezoidal method (doc/notes/latch-flips-under-trap.md).
   * - D2
     - ``make random-sequence`` (seed 2718, 48 cycles, code 001)
     - 416 of 416 bits read right and no cell flipped at all five corners
       (doc/random-sequence.rst).
   * - D4, D5, D6
     - Magic's extraction of the flat core and of each leaf, commit d6aaf89
       (``signoff extract``; scripts/coupling.py)
     - Largest excess of a signal net's flat capacitance over its leaves'
       sum 1.96 % (VVDD0), largest shortfall 4.70 % (SAE), against 116.6 %
       (WBL) and 3.7 % on the first core. RBL wire 8.43 fF a column against
       19.02 fF. WWL into QB and Q 0.181 fF and 0.162 fF, VVDD 0.120 fF and
       0.050 fF.
   * - D4, D5, D7
     - Clean-clone sign-off runs of commits e9772b7, 7ab6888 and e1e8322
     - coupling_over 1.96 %, coupling_under 4.70 %; wdrv_edge 0.69 ns at ss
       with the neighbour written opposite; read energy 0.869 pJ at tt
       (doc/notes/read-energy.md); sae_to_q 1.77 ns at ss.
   * - D7
     - ``signoff run --only pex`` on copies of dabram_sense.toml whose
       ``extracted`` names a netlist with one capacitor as an expression, the
       same with the kit's cparasitic, and a path holding ``{corner}``
     - Refused with "cannot read the value", "is no kit device, resistor or
       capacitor" and "there is no file build/refuse/{corner}.spice".
   * - D7
     - ``make cap-corner`` on commit e9772b7
     - All 12 rows pass: at ss with capacitors times 1.1, read access
       15.04 ns, sense margin 7.78 ns, SAE to Q 1.83 ns, driver edge
       0.74 ns, write 0.98 ns, column spread 0.26 ns (doc/cap-corner.rst).
   * - D15
     - The kit's DRC deck (``signoff run --only drc``) and
       scripts/kit_rules.py on the core with the wide-strap fault applied
     - The deck passes, and the script finds one place.
   * - D13
     - ``make trim-hold`` on commit 079438a
     - Kept code read at 20 of 20 points; least margin past the latch's
       decision 3.83 ns at 0.8 V (ff, 0 C) and 1.80 ns at 1.32 V (ff, 0 C).
   * - D16
     - Clean-clone ``make check`` of commit ec39e66
     - 172 CPU-minutes and 28 minutes of wall time on 8 cores.
   * - D16
     - Clean-clone ``make check`` of commit e1e8322 (redrawn core)
     - 167 CPU-minutes and 25 minutes of wall time on 8 cores.
