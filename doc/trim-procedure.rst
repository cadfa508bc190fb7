Production trim procedure
=========================

1 Design
--------

The sense-enable delay of dabram is set by the 3-bit code on TRIM[2:0]. Code 000 fires SAE soonest after the read
wordline, and each step up adds one delay-line step of about 3 to 4.5 ns at 0.8 V. The code is chosen once for each
die at wafer or final test and then held on the pins by the chip, for example from its fuses or its configuration
register. TRIM is static and may change only while the macro is idle.

The search reads with the macro's own March C- self-test, so every cell is read in both polarities at each code.
It keeps the first code at which the self-test passes, plus one guard step. The guard step covers the drift of the
margin from 27 C to 0 C and 70 C, the spread between columns and the latch's own lead, which the step floor of the
delay line is sized to hold (dabram architecture, sections 5 and 6).

2 Conditions
------------

The search runs under the following conditions.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - VDD
     - 0.80 V
   * - Temperature
     - 27 C
   * - CLK
     - 50 ns period
   * - Self-test length
     - 803 CLK cycles from the rising edge of TEST_START to TEST_DONE (40.15 us)

3 Procedure
-----------

1. Power the macro at 0.8 V and hold RST_N low for at least two CLK cycles, then release it, with TEST_START held
   low for at least one rising CLK edge after the release.
2. Set TRIM to 000.
3. Raise TEST_START for one cycle and wait for TEST_DONE, at most 1,000 cycles. Read TEST_PASS.
4. If TEST_PASS is low, step TRIM up by one and repeat step 3. If TEST_PASS is high, the code is the first passing
   code.
5. The kept code is the first passing code plus one. Run the self-test once more at the kept code. It must pass.
6. Write the kept code into the chip's trim store, so that TRIM holds it from power-up.

A die needs at most nine self-test runs, about 0.36 ms at 50 ns.

4 Failing dice
--------------

The tester rejects the die, and bins it as a trim failure, in each of the following cases.

- No code from 000 to 111 passes. The die has a read fault that no timing can mend.
- The first passing code is 111, so no guard step remains. The die reads only at its slowest timing and would keep no
  margin at 0 C or 70 C.
- The self-test fails at the kept code. The die reads unreliably near its first passing code.
- TEST_DONE does not rise within 1,000 cycles.

A rejected die is not retried at another supply or temperature, because the kept code must hold over the whole
range from the one measurement at 0.8 V and 27 C.

5 Recorded runs
---------------

Two runs show the procedure on simulated parts.

The model bench (`signoff run signoff/dabram.toml`, row model_agreement) runs these steps in Icarus at every corner,
with the wrapper and the timed model, whose parameters come from block simulations at that corner. The transistors'
own search on the worst-case column keeps its code beside it. The kept codes and accesses are given in the datasheet,
section 4.

On transistors, `make trim-hold` trims each process corner at 0.8 V and 27 C with the search of the trim bench, in
which one read of 0 and one read of 1 in the worst-case column of the extracted leaves stand in for the self-test,
and then reads with the kept code held at 0 C and 70 C, at 0.8 V and at 1.32 V. Its record is the table
"Production trim code held over temperature and supply".
