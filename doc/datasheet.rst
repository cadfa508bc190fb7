==============================================
dabram 16 x 16 low-voltage SRAM, IHP SG13G2
==============================================

1 Description
=============

dabram is a 256-bit single-port SRAM hard macro, organised as 16 words of 16 bits, for the always-on sample buffer of
a wearable biosignal chip. It runs from one supply of 0.8 V to 1.32 V at 0 C to 70 C and reads a word in 15 ns or
less at 0.8 V at every process corner once its sense timing is trimmed.

The cell is a 10T bitcell: a 6T latch of sg13_lv devices, written through its own bitline pair, with a 4T read buffer
on a single-ended read bitline, so a read never disturbs the stored nodes. Every write is a full 16-bit row, and the
written row's virtual VDD floats for part of the write, so the write succeeds at 0.8 V. The read is self-timed by a
current-starved delay line whose 3-bit code is set once in production. A March C- self-test controller wraps the
macro's pins.

Every figure below names the run that made it and whether it comes from the transistors of the extracted layout
("extracted"), from schematics, or from the timed model. The bitcell, the sense column and the write driver are
drawn; the row decoder, the delay line and the control stay schematic in every run.

2 Pins
======

The macro and its self-test wrapper have the following pins. All inputs are sampled on the rising edge of CLK.

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Pin
     - Dir
     - Function
   * - CLK
     - in
     - A rising edge starts a cycle.
   * - A[3:0]
     - in
     - Row address.
   * - D[15:0]
     - in
     - Write data, a full row.
   * - REN
     - in
     - Read enable.
   * - WEN
     - in
     - Write enable. With REN also high the cycle is a write and Q holds.
   * - TRIM[2:0]
     - in
     - Sense timing, 000 shortest. Static, changed only while idle.
   * - Q[15:0]
     - out
     - Read data, held until the next read.
   * - RST_N
     - in
     - Wrapper reset, active low. Clears the controller, holds TEST_DONE and TEST_PASS low and gives the pins to the
       user.
   * - TEST_START
     - in
     - A rising edge starts the self-test once TEST_START has been low at a rising CLK edge after RST_N is released.
       A rise before that edge, like a level held high through reset, starts none. It is ignored while a test runs.
   * - TEST_DONE
     - out
     - High once the test has ended, until the next test starts.
   * - TEST_PASS
     - out
     - High with TEST_DONE when every read of the test matched.
   * - VDD, VSS
     - supply
     - 0.8 V to 1.32 V.

3 Operation
===========

3.1 Read and write
------------------

A read cycle (REN high, WEN low) releases the read-bitline precharge and raises RWLEN. The decoder raises the
addressed read wordline, and the delay line starts at the same time. On the rising edge of SAE each sense latch cuts
its input from the bitline and regenerates, and the output latch passes the result to Q. SAE then ends RWLEN, and
the precharge resumes once SAE and a replica of the far-end wordline are low.

A write cycle (WEN high) raises the write wordline once the flopped address has settled through the predecoder. The
addressed row's header is off for a fixed window, so its virtual VDD floats, and it is on again while the write
wordline is still high. The write drivers follow the data flops, which change only on a write edge.

The wrapper holds Q at 0 from reset until the first read has completed, because the output latches power up at
random.

.. code-block:: text

           0 ns        50 ns       100 ns      150 ns
   CLK    _|~~~~~|_____|~~~~~|_____|~~~~~|_____|~~~~~
   A      =X  5  X=====X  5  X=====X  9  X============
   WEN    _|~~~~~~|____________________________________
   REN    ________|~~~~~~~~~~~~~~~~~~~~~~~~~~~|________
   Q      =========================X D(5)     X D(9)===
                              |<-- tACC -->|

3.2 Standby
-----------

In standby the clock is stopped high or low. Both wordline pulses are one-shots from the clock edge, so every
wordline is low, every header is on and every read bitline is precharged, and the data are held with VDD applied.

4 AC characteristics
====================

The access time runs from CLK at the pin to the later of the outputs at 50 %, each output loaded with 10 fF, with
the code that the trim search kept at 27 C. The table below gives it at 0.8 V.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Condition
     - Source
   * - Read access, worst
     - 14.83 ns
     - ss, 0.8 V, 0 C
     - extracted, trim bench in the sign-off run of 434da76 (row read_access, limit 20 ns)
   * - Read access, typical
     - 10.37 ns
     - tt, 0.8 V, 27 C
     - extracted, model bench
   * - Read access at 0.7 V
     - 16.14 ns
     - tt, 0.7 V, 27 C
     - extracted, trim bench (row read_access_0v7)
   * - Sense margin, worst
     - 4.02 ns
     - ff, 0.8 V, 0 C
     - extracted, trim bench (row sense_margin, limit 2 ns)
   * - Sense margin under mismatch, worst of 30
     - 3.645 ns
     - ff, 0.8 V, 0 C
     - extracted, ``make trim-mismatch``

Setup and hold at the pins and the minimum cycle are measured outside CI by ``make pin-timing`` on the trim read
circuit with the extracted leaves, every pin driven through 2 kOhm with 1 ns edges (the record "Pin timing at
0.8 V"). Setup and hold run from CLK at 50 % to the input at 50 %, as the worse of the two data values, so a negative
hold allows the input to change before the edge. The data flops sit behind the clock gate that WEN opens, so D is
captured late and needs a positive hold of up to 1.39 ns at ss. The minimum cycle is the shortest period at which a
write followed by two reads gives the right data with the precharge restored before each read. A write must follow
a write by at least the write recovery, the time until the write one-shot is back at rest. The table below gives the
figures at 0.8 V.

.. list-table::
   :header-rows: 1

   * - Item (ns)
     - tt, 27 C
     - ss, 0 C
     - ff, 70 C
     - sf, 0 C
     - fs, 70 C
   * - A setup
     - 0.45
     - 0.69
     - 0.34
     - 0.51
     - 0.40
   * - A hold
     - -0.17
     - -0.19
     - -0.16
     - -0.05
     - -0.29
   * - D setup
     - -0.51
     - -0.75
     - -0.32
     - -0.43
     - -0.53
   * - D hold
     - 0.83
     - 1.39
     - 0.50
     - 0.93
     - 0.72
   * - REN setup
     - 0.73
     - 1.11
     - 0.48
     - 0.81
     - 0.67
   * - REN hold
     - -0.33
     - -0.47
     - -0.22
     - -0.21
     - -0.43
   * - WEN setup
     - 0.56
     - 0.92
     - 0.37
     - 0.58
     - 0.57
   * - WEN hold
     - -0.08
     - -0.08
     - -0.07
     - 0.00
     - -0.17
   * - Minimum cycle
     - 14
     - 19
     - 10
     - 14
     - 14
   * - Write recovery
     - 29.0
     - 39.5
     - 22.5
     - 28.9
     - 29.4

At the 50 ns cycle of the 0.8 V system every figure leaves room. The worst setup is 1.11 ns (REN at ss), the worst
hold is 1.39 ns (D at ss), and a write may follow a write at the next edge with any period above 39.5 ns.

4.1 Timed model
---------------

The timed model (model/dabram.sv) computes the access as CLK to RWLEN, plus START to SAE of the delay line at the
trim code, plus SAE to Q. A read returns X on Q when SAE comes before RWLEN to the read wordline plus the read
wordline to the earliest SAE at which the latch still decides right. Each term is a block figure from a block run at
the corner, and the model bench trims the model with the self-test in Icarus and compares its access with the
transistors' own trim search on the trim circuit. The table below is from ``signoff sim signoff/dabram.toml model``
at every corner at 0.8 V (extracted leaves, schematic decoder, delay line and control).

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK to RWLEN (ns)
     - RWLEN to RWL (ns)
     - RWL to decision (ns)
     - SAE to Q (ns)
     - Kept code, model and transistors
     - Access, model (ns)
     - Access, transistors (ns)
     - Error (%)
   * - tt, 27 C
     - 1.75
     - 0.59
     - 1.97
     - 1.35
     - 001, 001
     - 10.60
     - 10.37
     - +2.30
   * - ss, 0 C
     - 2.60
     - 0.96
     - 3.66
     - 2.10
     - 001, 001
     - 14.83
     - 14.83
     - -0.05
   * - ff, 70 C
     - 1.19
     - 0.37
     - 1.20
     - 0.89
     - 001, 001
     - 8.02
     - 7.78
     - +3.08
   * - sf, 0 C
     - 1.86
     - 0.63
     - 2.85
     - 1.47
     - 001, 001
     - 10.97
     - 10.77
     - +1.87
   * - fs, 70 C
     - 1.64
     - 0.55
     - 1.42
     - 1.23
     - 001, 001
     - 10.51
     - 10.34
     - +1.73

The model agrees within 3.1 % at every corner against the 15 % limit of the specification.

5 DC characteristics
====================

Standby current is the VDD current of the whole macro with the clock stopped, after it has settled. The split below
is from the standby bench at tt, 0.8 V, 27 C with ones written last, in the sign-off run on a clean clone of commit
434da76 (extracted leaves). The limit of the specification is 40 nA at 0.8 V, 27 C, typical.

.. list-table::
   :header-rows: 1

   * - Block
     - Standby (nA)
   * - Control
     - 7.68
   * - Row decoder and headers
     - 3.42
   * - Array
     - 3.29
   * - Delay line
     - 1.46
   * - Sense and write columns
     - 3.62
   * - Total (ones written last)
     - 19.48
   * - Total (zeros written last)
     - 18.49

The model's standby current is the sum of its block runs (control, decoder, delay line and columns with no cells, and
16 columns of 16 cells). It is 19.8 nA at tt, 27 C, 3.3 nA at ss, 0 C, 13.9 nA at sf, 0 C, 123 nA at fs, 70 C and
822 nA at ff, 70 C, all at 0.8 V (model bench).

6 Energy
========

Read energy is counted from VDD over one whole read cycle, for the word whose 16 bitlines all discharge and whose 16
outputs all toggle. On the transistors of the whole macro it is 0.966 pJ at tt, 0.8 V (read_energy bench, sign-off
run of commit 434da76, extracted leaves), against the 1 pJ limit.

The model takes its energies from block runs: the control, decoder, delay line and column run of a read of ones and of
a write, plus 16 times one column's read of 0 less its read of 1, and 16 times one column's write. The table below is
from the model bench at 0.8 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Read (pJ)
     - Write (pJ)
   * - tt, 27 C
     - 0.62
     - 1.16
   * - ss, 0 C
     - 0.62
     - 1.21
   * - ff, 70 C
     - 0.66
     - 1.24
   * - sf, 0 C
     - 0.63
     - 1.16
   * - fs, 70 C
     - 0.65
     - 1.19

The model's read energy lies about 0.34 pJ under the whole macro's at tt. Its control run carries the rows as line loads without
cells, its column run holds one column, and the difference has not been broken down further. The model's energies serve chip-level power estimates, not sign-off.

7 Bitcell
=========

The cell is rated by its butterfly hold SNM, its write margin and its write time. The table below is from the
sign-off run on a clean clone of commit 434da76.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Condition
     - Source
   * - Hold SNM, mean - 3 sigma of 30
     - 288.7 mV
     - fs, 0.8 V, worst corner
     - drawn cell, extracted (limit 80 mV)
   * - Hold SNM at 0.6 V, mean - 3 sigma of 30
     - 221.5 mV
     - ff, 0.6 V, 70 C
     - drawn cell, extracted (stretch limit 40 mV)
   * - Write margin, WBL level that flips a stored 1
     - 128.6 mV
     - lowest of the five corners
     - drawn cell, extracted
   * - Write time with VVDD floating, mean + 3 sigma of 30
     - 0.79 ns
     - sf, 0.8 V, 0 C
     - extracted leaves (limit 10 ns)
   * - Cell area
     - 14.52 um2
     - drawn
     - layout

.. image:: plots/butterfly.png
   :width: 60%

8 Trim
======

The trim code selects one of eight taps of the delay line. Code 000 is a base delay of read-stack replicas, which
follows the read bitline over corners, and each further code adds one long-channel starved step. The table below
gives START to SAE for each code with the 16 sense columns as load, from the model bench's delay-line run at 0.8 V.

.. list-table::
   :header-rows: 1

   * - Code
     - tt, 27 C (ns)
     - ss, 0 C (ns)
     - ff, 70 C (ns)
     - sf, 0 C (ns)
     - fs, 70 C (ns)
   * - 000
     - 3.61
     - 5.75
     - 2.41
     - 4.14
     - 3.19
   * - 001
     - 7.51
     - 10.13
     - 5.94
     - 7.64
     - 7.65
   * - 010
     - 11.30
     - 14.47
     - 9.44
     - 11.25
     - 12.04
   * - 011
     - 15.11
     - 18.83
     - 12.91
     - 14.83
     - 16.40
   * - 100
     - 18.95
     - 23.15
     - 16.37
     - 18.33
     - 20.77
   * - 101
     - 22.80
     - 27.51
     - 19.84
     - 21.88
     - 25.09
   * - 110
     - 26.62
     - 31.84
     - 23.30
     - 25.42
     - 29.45
   * - 111
     - 30.44
     - 36.08
     - 26.72
     - 28.88
     - 33.81

The production procedure keeps the first code at which the self-test passes at 0.8 V and 27 C, plus one guard step
(the production trim procedure). On nominal parts it keeps code 001 at every corner.

The code is kept at 0.8 V and 27 C and then held over the whole range. The table below is from ``make trim-hold``
(the record "Production trim code held over temperature and supply"), which trims each process corner with the
search of the trim bench on the extracted leaves and reads the worst-case column with the kept code. The kept code
was 001 at every corner and read correctly at all 20 points.

.. list-table::
   :header-rows: 1

   * - Corner
     - Access 0.8 V, 0 C / 70 C (ns)
     - Margin 0.8 V, 0 C / 70 C (ns)
     - Access 1.32 V, 0 C / 70 C (ns)
     - Margin 1.32 V, 0 C / 70 C (ns)
   * - tt
     - 10.46 / 10.29
     - 5.08 / 5.56
     - 3.33 / 3.78
     - 1.99 / 2.39
   * - ss
     - 14.83 / 14.18
     - 6.64 / 7.16
     - 3.86 / 4.35
     - 2.26 / 2.70
   * - ff
     - 7.68 / 7.78
     - 4.02 / 4.43
     - 2.87 / 3.27
     - 1.77 / 2.12
   * - sf
     - 10.77 / 10.43
     - 5.12 / 5.48
     - 3.30 / 3.74
     - 1.95 / 2.33
   * - fs
     - 10.35 / 10.34
     - 5.13 / 5.71
     - 3.34 / 3.80
     - 2.03 / 2.45

The specification sets the 2 ns margin at 0.8 V, where the smallest is 4.02 ns. At 1.32 V the margin of the code
kept at 0.8 V is smaller, down to 1.77 ns at ff, 0 C. The read is still correct there. The drawn latch needs SAE
0.12 ns after the trip at ff, 0.8 V (column bench), so some room is left, but a part run only at 1.32 V keeps less
margin than the trim procedure assumes.

The plot and tables below read every code at each corner in the trim read circuit (``make plots``, extracted
leaves). Only codes 000 to 010 keep the access under 20 ns at every corner, and code 000 keeps less than 2 ns of
margin at four of the five corners, which is why the search keeps 001.

.. image:: plots/trim_codes.png
   :width: 90%

.. include:: plots/tables.rst

9 Self-test
===========

The wrapper runs March C- over the data backgrounds 0000, 5555, 3333, 0F0F and 00FF (hex), 800 operations in all.
TEST_DONE rises 803 clock cycles after the rising edge of TEST_START (40.15 us at 50 ns). A test leaves every row
holding 00FF. The controller went through the kit's stock OpenROAD flow for sg13g2 at a 10 ns clock with a 5 % derate
(``signoff sim signoff/dabram.toml bist_flow``).

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Worst setup slack, slow Liberty corner (1.08 V, 125 C)
     - 2.44 ns
   * - Worst hold slack, fast Liberty corner (1.32 V, -40 C)
     - 0.10 ns
   * - Routing violations
     - 0
   * - Cells after synthesis
     - 306

The kit has no Liberty below 1.08 V. A path of kit cells (a flop and gates of the kinds that synthesis uses) is 2.97
times slower at ss, 0.8 V, 0 C than at the slow Liberty point (slowdown bench, transistors), so the 10 ns clock of
the flow covers at least 29.7 ns at 0.8 V, inside the macro's 50 ns cycle.

10 Area and layout
==================

The drawn core holds the 16 x 16 cells, 16 sense columns and 16 write drivers in 4949.8 um2, and the cell is
14.52 um2 (dabram_core and dabram_bitcell configurations). The decoder, delay line and control are not drawn.

.. image:: plots/layout.png
   :width: 90%
