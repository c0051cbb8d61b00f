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

Changes after the first landing
-------------------------------

Simulations of the first schematic at cases its own benches did not try found H1 to H3, a reading of
the pointer check found H4, and a reading of the changed plan found R1 to R5. The designs that went
beyond the plan (the VDD detector and shifter resets, the over-range analysis, the array's shielding
and the readout check's window) were then worked through by a reader who had no part in them, who
found R6 to R9.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - With a 1 ns clock at ss_cold the phases are high for only 240 ps behind a 260 ps non-overlap
       gap, no strobe fires and the 1 is lost. A 1.25 ns clock works.
     - high
     - The clock generator is a cross-coupled NAND pair with its feedback taken ahead of the drivers,
       so the gap is one NAND fall: 44 ps at ff_hot to 83 ps at ss_cold, each phase high at least 416 ps
       at a 1 ns clock.
     - row clock_1ns: the pointer bench at a 1 ns clock at every corner
   * - H2
     - VDDHV up with VDD at 0 leaves every select low, the precharge on and both mux gates on (IN
       shorted to VTEST, 388 uA), and VDDHV draws up to 5 times its quiescent current as VDD rises.
     - high
     - A VDD detector on VDDHV in the decoder and in the input mux holds every shifter in its safe
       state until VDD is up, and the mux gate drivers end in NOR gates.
     - rows supply_order and supply_current at tt, ss_cold and sf_cold (three orders, 2 us ramps)
   * - H3
     - INBUS above the span makes the off PMOS of a held cell conduct (34 mV in 500 ns at 1.3 V at
       ff_hot).
     - medium
     - The absolute maximum is derived at ff, 85 C and VDD 1.08 V: 0.997 V, below VDD. No clamp that
       is off over the span can hold INBUS there against 50 ohm, and INBUS isolation is not built.
     - row input_range (absolute maximum at least 0.95 V); pending item input_protection
   * - H4
     - The pointer check allowed strobes up to 1.5 ns after RUN falls, but a correct strobe rises up to
       1.68 ns after at ss_cold when RUN falls just after an edge.
     - medium
     - The allowance is half a clock period plus the strobe delay measured in the run (1.62 ns at
       ss_cold, where the latest correct strobe rises 1.47 ns after RUN falls). A whole period would also
       pass one strobe too many, which rises half a period after the correct last one.
     - tests/pointer.test at the boundary, both clock periods
   * - R1
     - A sequencer clocked from the running 500 MHz clock cannot step the reads while the channel's
       clock is held, and a running clock source anywhere in the deck forces about 11 time points a ns,
       so the channel bench would return to 29 to 32 CPU-minutes a corner.
     - high
     - The sequencer passes the channel's clock through a latch-based gate of its own (the kit's
       sg13g2_lgcp_1 after synthesis) and holds CLKP low through the reads, and the channel and power
       benches keep the 500 MHz clock inside d_cosim, where its events add no time points. XSPICE also
       cuts trtol from 7 to 1 in a deck with A devices, which doubled the steps of a capture; the decks
       set xtrtol back to 7, as every other bench runs.
     - channel bench: held_read_steps_per_ns, 0.83 to 0.89 at the four corners against 2.9 to 3.0
       for the readout bench, and 10 400 to 10 900 steps a corner; its CPU in the README's bench table
   * - R2
     - RUN launched at a clock edge reaches the ring's retiming latches within tens of ps of the PH1
       and PH2 edges that sample it, and those edges move about 70 ps between ff_hot and ss_cold: the
       same stop count gives POS one cell apart at two corners, or a metastable retimer.
     - high
     - The sequencer launches RUN from clk_run, a copy of the clock a quarter period later, on its
       rising edge or, with the stop-phase bit set, on its falling edge. The flow times clk_run as a
       second clock with that offset.
     - row run_margin: channel.run_margin_ps at least 200 ps at every corner, over both phases of the
       stop (446 to 478 ps); sequencer bench over the 16 stop positions; flow slack at both corners
   * - R3
     - Droop is judged at VDD 1.32 V at ff_hot, where the off PMOS has 0.24 V more reverse bias than at
       1.08 V.
     - medium
     - Droop and the absolute maximum are also judged at ff, 85 C and VDD 1.08 V.
     - row input_range (ff_hot at VDD 1.08 V); crossings ff_hot_low and ff_hot_mixed in
       doc/crossed_corners.md
   * - R4
     - If INBUS is isolated while the cells hold, the post-stop step never reaches a cell that keeps
       tracking.
     - medium
     - INBUS is not isolated, so the post-stop step still reaches every cell. An isolation added later
       must come with a check that every strobe is low after the stop.
     - channel bench (post-stop step)
   * - R5
     - The 150 CPU-minute ceiling is 75 minutes on 2 cores against a 30-minute aim, and the mismatch
       rows alone take about 63 CPU-minutes.
     - medium
     - Held clocks, shorter mismatch runs and looser tolerances where a comparison on the same netlist
       allowed them. The channel and pulse benches run loose, damped steps except over the last turn
       and stop of every pass, and a read slot has three control events instead of five. Before the
       model, the flow and the stretch bench the whole run took 115 CPU-minutes, within 125. With them,
       and with the sequencer driving the channel, three CI runs of the same design took 142, 148 and
       152 against 150, and the channel bench 12.5 to 13.5 a corner, over its 12 (pending items ci_cpu
       and channel_cpu).
     - CPU sum printed by .ci/run; README bench table
   * - R6
     - On the extracted array the absolute maximum is 1.0 V at ff, 85 C and VDD 1.08 V, below VDD, and
       INBUS is neither clamped nor isolated while the cells hold. A 20 ns pulse of 1.2 V on IN moves
       held cells at 0.70 and 0.95 V by 43 and 32 mV, and 1.3 V by 369 and 130 mV. A clamp would have to
       go from under 1 uA at 0.95 V to about 2 mA within 47 mV, three decades, where a junction or a
       subthreshold device needs 60 to 90 mV a decade.
     - high
     - Turn the signal gate off from the stop until the next RUN, and require every strobe low after
       the stop in the channel check. During a capture the last turn cannot be isolated, so about 1.0 V
       stays the limit on IN then. Not built.
     - pending item input_protection
   * - R7
     - Extraction put 1.94 fF between INBUS and every storage node, so a held sample follows INBUS by
       about 1.7% (-7.8 mV for a -450 mV step). The 250 mV post-stop step of the channel bench then moves
       every normal-mode read by about 4 mV, out of the 10 mV that normal and test mode may differ.
     - medium
     - The third drawing of the array moves INBUS to the top of the cell and brings the coupling to
       0.44 fF (about 1 mV for the 250 mV step). Holding INBUS at a DC level during readout (the fix of
       R6) would remove it.
     - channel bench (normal against test within 10 mV after the step); storage bench prints the
       extracted node capacitance
   * - R8
     - The detector's trip point follows VDDHV. With both supplies ramping together over 100 us at
       ff_hot it releases at VDD 0.546 V and the signal gate turns on, so the supply-order check, which
       calls VDD absent below 0.6 V, gives 2 of 3. The selects and the precharge stay off and TEST is low.
     - medium
     - A trip point independent of VDDHV, or the 0.6 V line set from the working limit of the VDD
       logic, with ff_hot and a slow ramp added to the row. Not done.
     - pending item supply_order_ramps
   * - R9
     - With both supplies ramping together over 0.2 us at sf_cold, PREB and the selects lag VDDHV by just
       over 0.4 V while VDDHV is near 1.1 V. The check's fixed 0.4 V margin counts that as on, although
       the select PMOS has under 0.3 V of Vsg and cannot conduct. With VDD up first the off test gate
       likewise floated up to 0.41 V while VDDHV passed 0.6 V (2 of 3 at ss_cold and at three ss
       crossings), with VTEST at 0.70 V on its source.
     - low
     - Each mux gate has a 0.3 um pull-down gated from the VDD side (TESTB on the test gate, TEST on
       the signal gate), which holds the off gate low while VDDHV is too low for the detector. The test
       gate now stays under 0.21 V with VDD first. The 0.2 us case is not fixed, as PREB still lags
       VDDHV by 0.409 V at VDDHV 1.12 V (supply_order deck with 0.2 us ramps, sf_cold, extracted
       array).
     - row supply_order at tt, ss_cold and sf_cold, 3 of 3, and at the crossings ss_cold_high,
       ss_cold_mixed and ss_cold_bcs (doc/crossed_corners.md); pending item supply_order_ramps for the
       0.2 us ramp
   * - R10
     - Model parameters and reference both from kit-strobed test-mode block decks; the whole channel read 11 mV off.
     - high
     - Parameters per mode from ring-strobed captures; reference is the whole channel.
     - row model
   * - R11
     - Datasheet claimed 1 ns clock from any power-up state, 1 ns instants with any clock pair, PRE 5 ns and droop of ring captures.
     - medium
     - Datasheet and README state each condition where the figure is given.
     - documents only

Cases worked through that held: the shifter reset against a normal flip at sf_cold (the reset gate
sits at 0 V in operation); a brown-out of VDD with VDDHV up (the reset returns at VDD 0.646 V at ff_hot
and 0.77 V at ss_cold); VDD resting between 0.6 V and the trip point; power-up with TEST high (the two
mux gates are never above 1 V at once); the detectors' current (1.3 to 1.6 uA with VDD up, up to
225 uA at ff_hot while VDD passes 0.15 V below the trip point, which keeps the 50 ns current ratio at
1.36 on 100 us ramps); the input under the span (the lower limit is about 0 V); strobe, select and
neighbour coupling on the extracted array (under 1 mV each); and the readout check against a wrong
address, a read stuck at the precharge level, swapped or doubled selects and a store shorted to INBUS or
a neighbour. A swap of two cells at the same level passes the readout bench and is caught by LVS and by
the channel bench's ramp pass. An unsettled read can pass with up to about 2 mV of error that is
proportional to the level, which the gain fit absorbs.
