# Design failures

Each entry gives what failed, where it was seen, the cause and the fix.

## Operating point lost on the storage nodes

Every bench that held the array failed its operating point at tt, ss_cold and sf_cold, and ngspice
fell back silently to a transient start. The storage node floats behind pA leakage, and with the
MIM's plate resistor in series on that side Newton did not converge. The MIM now has its top plate
(PLUS) on VSS and its bottom plate on the storage node, and the operating point converges at every
corner. The bottom plate faces the substrate, so strobe lines must stay out from under the MIM in
layout, or be shielded by VSS.

## Storage node over its budget

With a 100 fF MIM the storage node reached 126.5 fF at cap wcs, against a 126 fF limit. The MIM was
cut to 97 fF nominal (8 um x 8 um) and the dummies' shared diffusion is counted once, giving
123.8 fF at ss_cold.

## Read gain lost in the select switch

A 2 um select PMOS dropped enough of the follower output to bring the read gain to 0.82, at the edge
of the 0.80 window. An 8 um select device gives 0.94 to 0.97 from a real stored step.

## Non-overlap gap too wide

The first clock generator gave a 295 ps non-overlap gap at tt, which eats into the 1 ns half period at
1 GHz. Two extra inverters sat in the feedback and the NOR outputs were heavily loaded. The feedback now
comes from the phase outputs, the NOR gates and drivers are larger and the phase keepers are gone, giving
162 ps at tt and 113 ps at ff_hot (pointer bench).

## Last two sampling instants of a stop early

The pointer bench showed the spacing before the last two sampling instants of every stop short by 10 ps
at tt and 18 ps at ss_cold. Each latch's enable PMOS pulled its input gate up only while a stop held the
enable low, so the last two latches to clear switched faster. The enable PMOS is now split into one small
device across each series pull-up, which leaves 7 ps at tt and 12 ps at ss_cold. The remainder is thought
to come from the next latch's input gate, which stops switching once its enable is low. It is still open.

## OTA settling tail

The OTA still moved 0.4 mV at 40 ns into a slot. The output swing coupled through the gate-drain
capacitance of the tail and sink into VBN, which recovered slowly inside the constant-gm loop. VBN now
comes from its own diode branch outside the loop.

## Precharge kicked the load bias

Every precharge pushed VBP down by 30 mV, so the load current drifted and RBUS crept by 2 mV. The bias
outputs are now cascoded branches with a separate VBP diode.

## First read slow from idle

With PRE low while idle, RBUS and OUT rose to VDDHV and the load went into triode, so the first read
needed about 35 ns of OTA slewing. PRE is now held high between reads, in every bench and in the operating
rules.

## Read noise over budget

The first noise estimate was 0.98 mV at tt, dominated by bias-core noise copied onto the load current
(146 nV/rtHz flat up to about 50 MHz). A low-pass on the VBP branch and a capacitor on VBP bring it to
0.47 mV.

## Branch currents invisible in transient

ngspice keeps the operating-point value of @dev[ids] through a transient for these models, and cannot
probe devices inside subcircuits. A 1 kohm sense resistor in the bias diode leg, matched in the NMOS
mirrors, makes the branch current a node voltage for the start-up check.

## Benches too slow for the mismatch rows

At the header's gear integration and reltol 1e-4 the pointer bench took 250 s a run and the readout bench
170 s, against 30 samples each in CI. The pointer bench now runs trapezoidal at reltol 2e-4 with KLU
(every timing figure within 1 ps of gear at 1e-4), and the ring's POS logic shrank from 258 to 158
devices. The readout bench runs at reltol 1e-3 with KLU (every read within 0.1 mV of reltol 1e-4), and
each decoder row merges its gate into its level shifter. Gear at reltol 1e-3 was refused for the pointer
because it moved timing figures by 3 to 4 ps.

## Precharge level pushed up by the bus load

PRE is held high while idle and for 5 ns at the start of every slot, and during that time the 24 to
45 uA load current flowed through the precharge switch into VPRE. VPRE came from a PMOS-diode and
NMOS-diode stack carrying about 5 uA, which could not take that current, so it rose from 2.14 V to 2.54 V
at ss_cold against reads of 1.85 to 2.15 V. The first read then slewed OUT by 0.7 V and still moved
0.60 mV over its last 5 ns at ss_cold, and 0.99 mV in one of three mismatch samples, against the 1 mV
settling criterion. VPRE is now driven by a copy of the cell follower with its drain on VSS and its gate
at an NMOS-diode level of 0.79 to 0.84 V, so the load current leaves through the follower's drain. RBUS
now waits within 30 mV of the middle of the read levels, and slot 0 moves less than 0.01 mV.

## Ring state at power-up

With the smaller POS register, the operating point of the channel came up with every strobe high, and
the channel check counted them as strobes raised while RUN was low. The latches power up in any state
and clear within three clock edges once the clock runs (3.5 ns at tt). The channel bench now asserts
RSTB and checks that no strobe is high from four clock edges after the clock starts, which is the
operating rule: the clock runs for at least four edges before RSTB.

## Channel bench too slow

At the header's gear integration and reltol 1e-4 the channel bench took about 80 minutes of CPU at tt
(59 108 steps), against a plan of 15 minutes. Gear at reltol 1e-3 halved it but scattered the ramp steps
by up to 3.5 mV against 1 mV, so it was refused. The bench now runs trapezoidal at reltol 2e-4 with KLU,
and the normal-mode passes stop after 21, 24 and 27 edges instead of 37, 42 and 29.

## Read path under mismatch (row mismatch_read, attempt 1)

In the first 30-sample run at ss_cold, 28 samples read all 16 cells correctly and samples 10 and 21
gave cells_ok = 14. The readout bench presets alternating levels of 0.70 and 0.95 V and requires each
read to differ from its neighbours' by 200 to 262 mV, so a neighbour's follower offset enters the step.
The follower offsets spread over 27 mV in sample 10 (1153 to 1180 mV) and 21 mV in sample 21, from
threshold mismatch of the 3 um x 0.4 um hv PMOS followers (about 7 mV sigma), and one neighbour pair in
each sample came out just over 262 mV. The offsets are the untrimmed pedestal that the per-cell fit
removes. The row stays pending with 14 as its figure. Two fixes are open: read every cell at both levels
(the presets swapped between two sweeps), so that the step is judged on one cell as in the channel
bench, or a follower with about twice the gate area, which needs the MIM cut to keep the storage node
under 126 fF at cap wcs.
