Design review
=============

The plan was reviewed before any circuit was designed, by working concrete cases through the
specification and the plan at the worst corner. Each finding below names the failing case, how
bad it was, the change made and the bench or run that now covers it. A second set of cases was
raised later against the plan and is listed after the first.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Holding the clocks to stop leaves two latches high, so two cells track the input through the
       readout, and an OR encoder reports 15 for position 8.
     - high
     - The retimed stop gates the next latch's data to 0, the clocks run until both high strobes fall
       at their own edges, and POS holds the index of the last strobe to fall.
     - channel bench: the input steps 250 mV after every stop and before the first read, and the
       check compares POS with the last strobe seen to fall
   * - 2
     - DC passes alone score 16 cells with a swapped strobe pair, a cell still tracking or a strobe
       raised by RSTB.
     - high
     - A normal-mode ramp pass (15.6 +- 5 mV per cell in POS order), the post-stop step, and a check
       that no strobe is high while RUN is low.
     - channel bench (rows function_typical and function); tests/channel.test plants each case in
       synthetic waves
   * - 3
     - PRE is a VDD signal, but a read-side PMOS held off by a 1.08 V gate sees 0.92 V of Vsg at
       ss_cold and fights the load.
     - high
     - PRE has its own level shifter to PREB on VDDHV. VPRE comes from the bias block through a copy of
       the cell follower, which sinks the bus load current while PRE is held and keeps VPRE near the
       middle of the read levels, inside the OTA input range.
     - readout and inl benches at every corner
   * - 4
     - A deselected follower source floats and drifts with idle time, and its gate couples 8 to 11% of
       that into the held charge (7 to 10 mV per decade of idle time).
     - high
     - The read select is a changeover that clamps the deselected follower source to VSS.
     - inl bench: seven levels in a scrambled order with unequal idle times
   * - 5
     - ngspice caps the step at the print step when no maximum is given, so the channel bench would
       take hours a corner.
     - high
     - Every transient gives its maximum step and prints steps = N, and each bench has a step budget.
     - printed steps of every bench; run times in the README
   * - 6
     - RUN retimed on one edge reaches only 8 of the 16 stop positions, and an enable changing near a
       bank's opening leaves a runt strobe.
     - medium
     - RUN is retimed on both edges, and each enable changes only while the bank it gates is opaque.
     - channel bench (stop counts of both parities); pointer bench under mismatch
   * - 7
     - A 2 kohm test gate on 0.72 pF of INBUS settles in 1.4 ns while a new cell lands every 1 ns, so a
       short test pass leaves cells 30 to 47 mV off.
     - medium
     - Test gate under 400 ohm, at least 48 clock edges after a level change, and a test pass that
       follows the other level with the shortest stop count.
     - channel bench test passes (48 and 49 edges)
   * - 8
     - The bandwidth budget left out series resistance, the neighbour cell and the mux, and its own
       sum gave 394 MHz.
     - medium
     - Cell gate under 2.2 kohm at minimum length, storage node under 126 fF, hv NMOS mux gates with
       VDDHV drive, and a 500 MHz schematic target.
     - bandwidth bench at every corner
   * - 9
     - A longer sample switch grows the channel charge as L squared, giving a 45 to 135 mV pedestal and
       a read gain of 1.3.
     - medium
     - Minimum length, width set by on-resistance, half-size dummies on the storage node.
     - inl bench; the channel gain window of 0.80 to 1.05
   * - 10
     - With independent supplies, 1.08 V into 3.6 V at slow NMOS and fast PMOS lies in range but in no
       corner, and a shifter with under 30% margin does not flip there.
     - medium
     - Corner sf_cold (sf, 1.08 V, 3.6 V, -20 C) and shifters sized for 2x margin there.
     - every row at sf_cold
   * - 11
     - A 10 us supply ramp against a 2 us start-up limit fails by construction or misses the start-up.
     - medium
     - Ramps of 0.2 us and 100 us from 0 V, timed from VDDHV at 90%.
     - startup bench
   * - 12
     - A 1 nA droop allowance on 90 fF gives 5.6 mV against the 5 mV limit.
     - low
     - Allowance of 0.9 nA.
     - droop bench at every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A sequencer on ordinary rising-edge logic always drops RUN just after a rising edge, so POS[0]
       never changes and 8 of 16 stop positions go untested; on a separate read clock the expected
       POS is uncertain by one, and the flow's slack rows pass at any slow period.
     - medium
     - The sequencer is clocked from the 500 MHz clock, the flow is constrained to 2 ns, and a
       stop-phase bit launches RUN from either clock edge so that its bench checks all 16 positions.
     - not built yet; listed in signoff/pending under sequencer
   * - S2
     - A start-up time taken against the final values fails a good bias on the 100 us ramp (VBP follows
       VDDHV for 10 us after 90%) and passes a dead bias whose nodes sit at their final values.
     - high
     - settle_us compares VBN, VBP and the branch currents with a separately solved conducting DC state
       at the same instantaneous VDDHV, and requires 1% agreement from the settle time to the end of
       the run.
     - startup bench; tests/startup.test (slow ramp and dead-bias traces)
