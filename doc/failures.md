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
and clear within three clock edges of a 500 MHz clock once it runs (3.5 ns at tt). The channel bench now asserts
RSTB and checks that no strobe is high from four clock edges after the clock starts, which is the
operating rule: the clock runs for at least four edges before RSTB.

## Channel bench too slow

At the header's gear integration and reltol 1e-4 the channel bench took about 80 minutes of CPU at tt
(59 108 steps), against a plan of 15 minutes. Gear at reltol 1e-3 halved it but scattered the ramp steps
by up to 3.5 mV against 1 mV, so it was refused. The bench now runs trapezoidal at reltol 2e-4 with KLU,
and the normal-mode passes stop after 21, 24 and 27 edges instead of 37, 42 and 29.

## Channel bench over its CPU budget

The plan gives the channel bench 12 CPU-minutes a corner, on the assumption that the first bench kept
the 500 MHz clock running through its reads. It did not: its clock already stopped a few edges after
every stop, and the 29 to 32 minutes went into two places. At tt each pass spent 1 900 to 3 600 steps
sampling (about 52 steps a ns while the clock runs, because the two tracking cells settle with a time
constant of about 240 ps) and about 194 steps in each of its 16 read slots (five control edges through
the kit buffers, the decoder, the level shifters and the OTA). A 2.5 ns maximum step instead of
0.5 ns, slower source edges on the read controls and a shorter start and end of every pass saved 16%
of the steps (29 672 at tt), and Newton iterations cost about 12 ms each with the channel's 1 050
transistors, 3.8 of them a time point, with 36% of the time points rejected.

Looser tolerances were tried on the same netlist at tt against reltol 2e-4. Reltol 5e-4 gave 21 119
steps and moved no read by more than 0.7 mV, but saved only 12% of the CPU. A charge tolerance of
1e-13 halved the CPU but moved reads by up to 2.4 mV and spread the ramp steps to 12.5 to 19.5 mV.
Chgtol 3e-14 at reltol 5e-4 saved 32% and moved reads by 1.6 mV at tt, but in the CI run it spread the
reads of one DC level over 4 mV at ss_cold (13 of 16 cells) and stopped on timestep errors at the IN pin
at ff_hot and sf_cold. The same tolerance in the readout bench stopped on a timestep error at ff, -20 C
and 1.32 V. The channel, pulse and readout benches therefore keep the default charge tolerance, and only
the 500 MHz pointer deck and the power bench use 1e-13 (the pointer's 30 mismatch samples all read 16
with it, and the power figure moves by 0.25%).

A run that kept the 500 MHz clock going through the 16 reads of one pass added 41 steps a ns, about
33 000 steps for that pass, so the bench instead toggles the clock once in each read slot of the
normal_high pass. The read slots set the floor: 80 slots of about 190 steps take about 14 CPU-minutes
a corner, so the 12-minute aim cannot be met without fewer transistors in the bench or a cheaper
device evaluation.

The tolerances now change with the phase of the run (ngspice applies `option` on `resume`). Runs of
the first pass at tt against a reference at reltol 5e-5 showed where each setting goes wrong. Loose
steps (reltol 1e-3, chgtol 1e-13) on plain trapezoidal integration ring into the held levels and put
the reads 3 mV high with 1.5 mV of jitter over the slot. The same steps damped (xmu 0.3) kept every
read within 0.1 mV of the tight run and cut a read slot from 136 to 47 steps. Damped loose steps while
the cells track are fine until the last turn, but a cell whose last write ran loose read up to 3 mV
off at 0.95 V, and any damping in that turn (xmu 0.3 at reltol 2e-4 to 1e-3) moved the levels by 1.9
to 3.6 mV. Each pass therefore runs reltol 2e-4 undamped from 16 ns before RUN falls to 4 ns after,
and damped loose steps everywhere else. The read slot also went from five control events to three
(REN low with PRE on, the address at 1 ns, PRE off with REN high at 6 ns), which took another third
off its steps. The bench now takes 11 628 steps and 11.0 CPU-minutes at tt, against 29 672 steps and
29 minutes, and its gains (0.9883 to 0.9945) and ramp steps (14.42 to 17.01 mV) match the old run's.
The readout bench, which never samples, was tried on the damped loose steps too. With chgtol 1e-13 it
took 1 401 steps against 2 392 at ss_cold, but it stopped on a timestep error at INBUS at the crossing
ss_cold_mixed, and at the default charge tolerance (1 856 steps) mismatch sample 3 at ss_cold stopped
the same way in CI. INBUS sits behind 50 ohm, a time constant of tens of ps, and trapezoidal steps of
nanoseconds are not stable there even damped. The readout bench therefore stays on gear at reltol 1e-3.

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

## Ring dead at a 1 ns clock

At ss_cold with a 1 ns clock no strobe fired and the 1 was lost, because the phases were high for only
about 240 ps behind a 260 ps non-overlap gap. The NOR gates took their feedback from the phase
outputs, so the loop held a NOR and two driver stages. The generator is now a cross-coupled NAND pair
with the feedback taken ahead of the drivers. A 2u/2u pair gave a 136 ps gap at ss_cold, over the
100 ps target, and a 4u stack 29 ps at ff_hot, under the 30 ps target. The first pair that met both
spread the duty cycle by -20.7 to +9.6 ps in 5 mismatch samples at ss_cold (against -4.2 to +5.9 ps
for the old generator on the same seeds), because its slow edges made the duty cycle move 27 ps for
20% more width on one PMOS. The final 6u/8u pair with 4u/8u input inverters gives a gap of 44 to 83 ps,
phases high for at least 416 ps at 1 ns, and -12.8 to +3.9 ps of duty error in those 5 samples
(pointer and pointer_1ns benches, schematic). It draws 0.08 mW more than the old one at tt.

## Stop at a 1 ns clock at ss_cold (row clock_1ns)

On the extracted array the 1 ns pointer deck reads 15 of 16 at ss_cold (16 on the schematic, and 16
at tt, ff_hot and sf_cold). RUN, launched 0.3 ns after a clock edge, reaches the retiming latch within
a few ps of its closing phase edge, which comes 0.10 to 0.32 ns after each clock edge over the
corners, so the first stop lands one edge early and cell 15 never fires in the deck. RUN launched
before an edge gave 16 at tt, ff_hot and sf_cold, but at ss_cold 0.11 ns before left both stops of the
deck on one phase, and 0.15 ns before left a runt strobe of 826 ps on cell 14 and 14 of 16, because
the retimed enable then changes while the next bank opens. No RUN timing in the deck cleared both.

Attempt 1, ring latch. With RUN held high through the whole deck the ring at ss_cold still lost its 1
after cell 14, so RUN was not the cause. RUN had reached xrs1 at that latch's opening edge, which does
no harm. Each stage passed the 1 later than the one before (strobe 0 rose 596 ps after its clock
edge, strobe 14 665 ps after), and slave 7 missed its phase. A rising input had to pull nd and the
storage node down through two 0.6u NMOS in series, which took longer than half a 1 ns period at
ss_cold. The input pull-down stack of lwb_ring_latch is now 1.2u wide. At ss_cold the strobe delay
then holds at 523 ps through the turn, and the ring still shifts from a 0.8 ns clock (1 ns deck, and
the same deck with its clock period changed, extracted array). The wider enable gates slowed enm from
315 to 345 ps after its phase opens at ss_cold, so each enable got a 1.2u/2.4u driver beside its latch output,
which brings it to 312 ps.

Attempt 2, RUN delay into the ring latches. The retiming latches sampled RUN about 60 ps after each
clock edge at tt (sweep below), so a RUN launched a quarter period after an edge sat 190 ps after one
sampling instant and 310 ps before the next. Two inverters (0.3u/0.6u and 0.6u/1.2u) ahead of xrm1
and xrs1 delayed RUN by 82 ps at tt and 125 to 133 ps at ss_cold (the inverters and their latch loads
alone), in step with the 149 and 228 ps from a clock edge to the closing phase edge. pointer_1ns read
16 at every corner with RUN 211 to 219 ps from the nearest closing edge. A sweep of RUN's fall across
a clock edge (clock generator and ring without the array, tt) then showed RUN sampled 43 to 52 ps
ahead of the edge, because the ring latch, with its wider pull-down on nd, needs about 115 ps of
setup. A RUN falling just ahead of an edge then let the second edge after it launch a strobe, which
breaks the stop rule in the README, so this was refused.

Attempt 3, sampling latches. xrm1 and xrs1 are now lwb_ring_sampler, a ring latch with an inverter in
place of its input gate, which needs about 70 ps of setup at tt and 115 ps at ss_cold, and both delay
inverters are 0.6u/1.2u. The new pointer_edge bench, which stops the ring close to clock edges, shows
RUN sampled 7 to 30 ps after each edge over the four corners, so the first edge after RUN falls still
launches one strobe and no later edge does. pointer_1ns reads 16 at all four corners (extracted
array), and RUN reaches the retiming latches 174 ps (ss_cold), 187 ps (sf_cold), 195 ps (tt) and
203 ps (ff_hot) after the nearest closing phase edge and 288 to 326 ps before the next. The 200 ps
goal is missed at three corners because the latch's setup time counts against the margin on one side,
and a longer RUN delay would move the sampling instant ahead of the clock edge, as in attempt 2.
Measured from the sampling instant, a RUN launched exactly a quarter period after an edge has at
least 220 ps on either side at a 1 ns clock. pointer_1ns also reads 16 at all 13 crossings of
corners/crossed.toml, with 172 to 205 ps of RUN margin. The 500 MHz pointer bench reads 16 at the four
corners and in all 30 mismatch samples at ss_cold, and the channel bench 16 at the four corners. Its
read gain at tt moved from 0.988 to 0.995 (earlier ring) down to 0.984 to 0.990. Each latch output now
drives a wider input, and STRBB rises 115 ps after STRB falls instead of 110 ps (1 ns deck, tt), which
is the likely cause.

## Stop allowance of the pointer check

A fixed allowance of 1.5 ns after RUN falls failed a correct stop at ss_cold, where the strobe that
the retimer still launches rose 1.68 ns after RUN with the old generator. The allowance is now half a
clock period plus the strobe delay measured in the same run. Trapezoidal integration with trtol 20 cut
the pointer bench's steps by 31% but moved the spacing and the gap by about 3 ps, so it was refused.

## Read path under mismatch (row mismatch_read, attempt 2)

The readout check now judges each cell against its own written level, so that a neighbour's pedestal
no longer enters its result. The gain is taken from the medians of the eight cells written at each
level and must give a 200 to 262 mV step for the 250 mV written step, and every read must lie within
50 mV of the line through the two medians at its own written level. The window is the pedestal spread
that the external ADC's range is given room for (the 250 mV span plus 50 mV on either side). A wrong
address lands 200 to 262 mV off the line, a read stuck at the precharge level 80 to 160 mV off (tt), and an
unsettled read still fails the 1 mV settling test, and only the addressed select may be low. At tt the
residuals are within 0.07 mV. In the 30 samples at ss_cold every sample reads 16 of 16, with residuals
of -15.2 to +14.9 mV and steps of 239.6 to 249.8 mV, while the follower offsets spread over up to
28 mV within one sample (readout bench, schematic before the layout and the power-up changes). The row
is met.

## Start-up bench stops with the whole array on the bus

With the array, its decoder and a selected follower in place of the 50 kohm stand-in, the 100 us
ramp of the startup bench stopped at 44.4 us (VDDHV 1.46 V) with "timestep too small" at tt. It did
so with every cell deselected, with the storage node held by a source, with trapezoidal integration,
reltol 1e-3, rshunt 1e12, gmin 1e-11 and a 20 ns maximum step. The bias alone with a resistive or a
one-transistor follower load runs. The bench now loads the bus with a copy of the cell's follower and
select switch. The cause inside the array is not found, and the 100 us ramp of the whole channel has
not been simulated.

## Margins on the schematic

One diagnostic run of the inl bench at ff_hot, with the storage node, the follower source and RBUS
saved, splits the 2.31 mV of INL into 0.36 mV on the sampling side (storage node against the input,
gain 1.059) and 2.02 mV in the select switch (RBUS against the follower source, gain 0.919, a drop of
76 mV at the bottom of the span and 55 mV at the top). The follower itself adds 0.02 mV and the OTA
0.07 mV. At ss_cold the same run gives a sampling-side gain of 1.059 and a read-side gain of 0.954, so
the channel's read gain above 1 (1.038 at ss_cold in the channel bench) comes from charge injection of
the sample switch, and the select switch's drop pulls it back. A wider select switch would halve its
INL, but it would also lift the read gain past the 1.05 edge at ss_cold unless the sample switch's
gain error is cut first (a larger NMOS share in the transmission gate or resized dummies). Both change
the cell, so they were not made while its layout was being drawn. On the extracted array the storage
node is larger, so the charge-injection gain falls: the channel's read gain is 1.011 to 1.016 at
ss_cold and the INL 2.22 mV at ff_hot (final CI run), so the gain has its margin back and the INL
stays at 11% below its limit.

The phase margin was 69.8 deg at ff_hot. The nulling resistor is now 8 um long instead of 7 um, which
gives 73.9 to 77.2 deg over the corners and over the idle, lowest and highest read levels (ota_loop,
schematic), with the unity-gain frequency at 63 to 107 MHz.

## Level shifters powered up selected

With VDDHV up and VDD at 0, both low-voltage inputs of every cross-coupled shifter sat at 0, so each
resolved at random: the supply_order bench at tt read orders_ok = 1 of 3, with VDDHV at 1.80 times its
quiescent current over 50 ns and 5.25 times at its peak, 494 uA against 384 uA while VDD was absent,
and 1.17 mA flowing from IN into VTEST through both mux gates. The decoder and the input mux now each
have a VDD detector on VDDHV, every shifter has a reset device that holds it deselected while the
detector reports VDD absent, and the mux gate drivers end in NOR gates. The first detector was a plain
ratioed stage that fell over about 100 ns, so the gate drivers and the PREB inverter drew crossbar
current (741 uA, 1.92 times quiescent, VDDHV first at tt), and RSELB dipped at 1.1 V of VDDHV. The
detector now has 60 mV of hysteresis, a MIM capacitor to VDDHV and two squaring inverters, and trips
at VDD 0.74 to 0.87 V.

## Test gate over the check's line with VDD first (row supply_order, attempt 1)

The supply_order bench at ss_cold (extracted array) read orders_ok = 2 of 3. With VDD up first, the
off test gate floated up with VDDHV to 0.414 V at VDDHV 0.64 V, over the check's 0.4 V line, before
its driver pulled it down near 0.7 V. The detector and the NOR driver run from VDDHV and conduct
nothing that low, and the gate already sat at 0.28 V when VDDHV began to rise. The same order missed at
the crossings ss_cold_high, ss_cold_mixed and ss_cold_bcs. With TEST high the signal gate reached
0.397 V the same way (supply_order deck with TEST high, VDD first, ss_cold, extracted array). Once VDD
is up, TEST and its complement are valid, so each mux gate now has a 0.3 um hv NMOS pull-down gated
from the VDD side (TESTB on the test gate, TEST on the signal gate). It always agrees with the gate
driver, so it draws no static current (22 pA of leakage at ff_hot), and it overlaps the driver only
for the shifter delay after TEST changes. Toggling TEST on the mux alone (MOS models, supplies and
temperatures of tt, ss_cold and ff_hot) moved the gate edges by under 25 ps, and the overlap of the two
gates fell from 0.20 V to 0.15 V at ff_hot.

With VDD first the test gate now stays under 0.21 V, all of it before VDDHV starts, and the row reads
3 of 3 at tt, ss_cold and sf_cold (ihv_ratio 1.249, 1.214 and 1.417) and at all 13 crossings of
doc/crossed_corners.md. The closest call left is the test gate with both supplies ramping together at
ss_cold, 0.353 V at VDDHV 0.86 V, where VDD is still absent and only the detector can act. The inl,
droop, bandwidth, overrange and startup benches at tt and ss_cold and the over-range bench at ff_hot
gave the same figures as before.

## Input absolute maximum below VDD

The over-range bench at ff_hot with VDD 1.08 V gives an absolute maximum of 0.997 V on IN and VTEST: a
held sample moves 1.41 mV in 500 ns with INBUS at 0.95 V, 4.17 mV at 0.99 V and 7.16 mV at 1.01 V, and
it is overwritten at 1.2 V. The off PMOS of a held cell has its gate and well at VDD, so it conducts
once INBUS nears VDD. A PMOS clamp on INBUS, 200 or 2000 um wide with its gate set for 1 uA at 0.95 V
(the current the INL margin allows), carried 3 uA at 1.00 V and needed 1.26 to 1.29 V for 1 mA (DC at
ff_hot, with an ideal gate reference). At about 85 mV a decade there is half a decade between 0.95 V
and 1.0 V, so no clamp that is off over the span can hold INBUS under 1.0 V against a 50 ohm source.
An active clamp would need a reference within about 20 mV that tracks VDD and sinks milliamperes within
nanoseconds, and INBUS isolation while the cells hold is the plan's other way. Neither is built.

## Storage node over its budget after extraction (row storage, attempt 1)

The first drawing gave 133.7 fF on the storage node at ss_cold on the extracted array (storage bench),
against 126 fF and 123.2 fF on the schematic. Extraction added about 10 fF: 5.3 fF to VSS, 1.9 fF to
INBUS, 0.8 fF to the follower source, 0.9 fF to the neighbouring cells and 0.6 fF to the strobes, and
Magic gave the dummy PMOS about 5.0 um2 of p+ junction where the schematic has 1.1 um2.

## Storage node over its budget after extraction (row storage, attempt 2)

Most of the added wiring was fringe to the substrate from a 24 um Metal2 storage line and from the
TopMetal1 VSS plane over the rim of the MIM's bottom plate, and facing contact columns across the sample
PMOS tied the node to INBUS. TopMetal1 now covers only the top plate, the node runs on a 0.3 um Metal5
strip from the plate to the switches and drops straight down to the follower gate, and the sample PMOS
and its dummy have short contacts with staggered vias. The wiring adds 7.1 fF instead of 9.9 fF (3.6 fF
to VSS, 1.1 fF to INBUS), and the node is 128.7 fF at ss_cold (118.7 fF at tt). About 3.2 fF of the gap
to the schematic comes from the kit's pre_layout switch, which the extracted devices do not get. Magic
also gives one of the two shorted dummies a junction as large as the node's metal1 area (1.7 um2,
about 1.7 fF), because the kit's Magic setup has its lv diffusion resistance classes commented out and
counts the diffusion contact as metal1. Without that terminal the node is 127.0 fF in a copy of the
ss_cold deck. The row stays missed.

## Storage node over its budget after extraction (row storage, attempt 3)

INBUS now runs along the top of the cell, so the MIM sits directly below the sampling switches and its
Metal5 line is 8.3 um long instead of 13.6 um and crosses no bus. The sample PMOS has 20% contact
coverage instead of 40%, and the TopMetal1 strap to the top plate crosses only one rim. The wiring adds
6.3 fF (3.5 fF to VSS, 0.44 fF to INBUS), and the node is 127.4 fF at ss_cold (117.5 fF at tt, signoff
run of the analog configuration), against 126 fF. What remains is mostly fixed by the MIM as drawn and
by the extraction setup: the kit's cap_cmim of 8 um by 8 um extracted alone adds 2.4 fF beyond its model
(1.6 fF from the Metal5 plate to the substrate and 0.8 fF of fringe from the top plate onto the plate's
rim), the neighbouring plates 1.2 um apart add 0.8 fF, and the artefact junction on the shorted dummy is
now 1.2 fF. Without that junction the node is 126.2 fF. A dummy PMOS sharing the switch's store
diffusion would bring its gate contact too close to the switch's, and the strobe would then run beside
the store columns. After three attempts the row stays pending with 127.4 fF. A MIM about 1.5% smaller,
or the kit's Magic setup counting diffusion contacts as diffusion, would meet it.

## Generator stubs and narrow devices in the array layout

KLayout's DRC of the first single cell found: hv PMOS gates with a contact at one end only, short of
their pSD enclosure (pSD.i), so both gate contacts are drawn and the spare stubs lengthened to meet
M2.d; both gate contacts with full-height source and drain vias broke M2.b, so those vias are cut to
90% of the contact height; the 0.3 um hv NMOS generator breaks M1.b, so the clamp gate leaves on its
own poly; and the 0.3 um lv dummy's diffusion vias crowded its gate via, so it is joined on Metal1.
The first extraction also showed 2.85 fF from INBUS to the storage node, mostly from the long source
and drain stubs of the 6.4 um switch side by side. The stubs are now short and at opposite ends, which
gives 1.9 fF.

## Sequencer outputs unknown with reset held from time zero

The first reset test gave 84 unknown output bits, every register of the two sequencers whose clocks
were held. rst_n was low from time zero, so the asynchronous reset never saw a falling edge and the
registers kept their power-up X until a clock edge. The testbench now starts rst_n unknown and drives
it low, as a reset pin does at power-up. Any simulation that holds rst_n low from time zero, d_cosim
included, must do the same or clock the sequencer during reset.

## Kit clock gate instance named with a keyword

Yosys read_slang refused the first RTL because the sg13g2_lgcp_1 instance was named `cell`, a
SystemVerilog keyword that Icarus accepts. The instance is now `kit_gate`.

## Sequencer run output late against the forwarded clock

With a clock tree on both clk and clk_run, run reached its port 0.38 ns later than a quarter period
after the forwarded clkp at the slow corner, and missed the 0.25 ns window kept clear of either clkp
edge by 0.13 ns. The clk_run tree added 0.28 ns that the clock gate's path to clkp does not have. The
three clk_run registers now sit on the port with no tree (CTS_ARGS names clk alone), and run lands
0.12 ns inside the window at slow.

## Sequencer reset recovery against clk_run

Once the port budgets followed the built tree, rst_n arrived at the clk_run registers after the clk
tree's latency and missed their recovery check by 0.80 ns at slow, against a clk_run edge a quarter
period after clk. Those registers' inputs are held low while rst_n is low, so the release cannot load
a wrong value. The path keeps a bound of one period from the port and no clk_run edge.

## Stock flow over its CPU budget on the sequencer

The first routed sequencer took 523 CPU-seconds, against 300. Pin access alone took 50 s in global
routing and again in detailed routing with the default of three access points a pin (275 s with the
platform's own tracks), and one Metal3 spacing violation kept the detailed router in full passes for
17 iterations. With one access point a pin both steps take 5 s, and the whole flow with both timing
sessions took 128 to 213 CPU-seconds in seven runs.

## Sequencer setup at the slow corner

The sequencer RTL misses setup at the slow corner by 0.37 to 0.38 ns (flow bench, slow Liberty with the 5%
derate). The path runs from stop_count_held through the 9-bit sums FIRST_SLOT_EDGE + stop_count_held
and GATE_CLOSE_EDGE + stop_count_held and their compare with edge_count into the enables of pos_read,
pos_error and slot_cycle, about ten gates in one 2 ns cycle at 1.08 V and 125 C. A trial copy of the
RTL with the three sums loaded into registers at start, compared against edge_count alone, closed at
+0.065 ns slow and +0.160 ns fast. The RTL now sums them at the start (run_end_edge, gate_close_edge
and first_slot_edge).

## Tolerance change inside a clock edge at 1 GHz (channel_2g bench)

The first channel_2g run scaled the channel bench's tolerance phases with the clock: tight from eight
periods before RUN fell, a quarter period after a clock edge, and loose again at the last clock edge
of the stop. ngspice reported five of its six stops and never the one at 898.5 ns, which fell in the
middle of a clock source edge. The later resumes of the control block then fell out of step, the last
one started the transient again from time zero, and the waves written ended at 6.25 ns, so the check
refused them after 9.6 CPU-minutes. At a 1 ns clock the phases and strobes switch until 0.45 ns after
every edge, so no quarter-period instant is quiet. The plan now starts the tight phase 50 ps before a
clock edge and returns to loose tolerances half a ns before the input step, with the clock held at
least 1 ns before that. Every stop is then reported. The first stop of a run is reported as "Too many
iterations without convergence" in the channel bench too, and both runs go on from it.

## Model against the transistors (row model, attempt 1)

The first model bench missed the row at tt with 3.32 mV. The test-mode captures ran one turn from
whatever the cells held before, and the charge that each newly strobed cell brings to INBUS settles
through the test gate in about 2 ns, while the cell before it samples 1 ns later. The captures also ran
in one deck whose tolerance phases never applied (see below), so the charge injection was integrated at
reltol 1e-3 and came out 2.6 mV low. Each capture now runs in its own deck, every storage node starting
at the level as after the turns that a tester runs first, at trapezoidal steps with reltol 2e-4 and
chgtol 1e-14 (0.14 mV from a run at reltol 5e-5 and chgtol 1e-15).

## Model against the transistors (row model, attempt 2)

With two test levels at 0.737 and 0.913 V the model read 1.9 mV low at 0.95 V and 3.2 mV low on the
last cell of the capture, because the read path compresses toward the top of the span and the line
through two inner levels extrapolates it. The fit now takes three test levels, 0.70, 0.825 and 0.95 V.
The one test read deck holds them in turn over the cells, and each cell's read offset is taken against
the mean of its own group, because against a single line the bow of the read path put 1 mV into the
offsets of the cells read at 0.825 V.

## Model against the transistors (row model, attempt 3)

The model's read settling took its time constant from the 63% point of OUT (9.5 ns at tt), which left
1.6% of the step at 45 ns, and the model read 3.3 mV off at tt. OUT slews first and then settles
fast, so the time constant is now taken through the 1% point (2.0 to 2.7 ns over the corners). The row
is met at every corner with 2.25 to 2.43 mV. The worst cell is always the last one to sample before
the stop, read at 0.95 V: with no cell tracking behind it, its charge injection depends on the source
impedance of INBUS, which differs between the test gate and the signal gate by about 1 mV.

## Model against the whole transistor channel (row model, attempt 4)

After attempt 3 the model met the row with 2.25 to 2.43 mV, but against normal-mode block decks
strobed by kit inverters, the same strobes as the decks that made its parameters. Compared with
normal-mode captures of the whole transistor channel (clock generator and ring from a 500 MHz clock,
IN from 50 ohm, every cell read through the OTA into 2 pF), the same model read 10.7 to 11.9 mV low
over the corners. That comparison was made outside the model bench and was not rerun here. The charge
that a cell keeps when its switch opens depends on how STRB and STRBB move against each other: at tt
the ring's own strobes hold 0.70 and 0.95 V at 0.710 and 0.970 V (the normal-mode captures of the bench
below), and in that comparison at ff_hot the ring held 0.95 V at 0.969 to 0.972 V where kit buffers held
it at 0.950 V. The test gate also leaves a lower gain than the signal gate (0.985 to 0.991 against
0.991 to 0.997 at tt, from the bench below), and the model took every parameter from test mode.

The model bench's reference is now one normal-mode capture and read-out of the whole channel, with
IN in flat stretches at 0.70, 0.825 and 0.95 V, judged on the cells that sampled a settled level. Its
parameters come from captures strobed by lwb_clkgen and lwb_ring on the channel's timeline, in each
mode through that mode's gate, and the model keeps a pedestal and a gain for each mode. The row is met
with 1.19, 1.03, 1.99 and 1.32 mV at tt, ss_cold, ff_hot and sf_cold. The first run at tt printed
8.30 mV, because the settled-cell rule ignored a step back to the level that a cell then sampled
(cell 1 sampled 0.70 V 0.47 ns after the input had returned to 0.70 V); its unit test now plants that
case. The bench now takes 5.7 to 6.1 CPU-minutes a corner (about 10 600 steps in eight decks), against
2.4 before: each ring capture costs about 1 250 steps, and the ring cannot be left out without leaving
out the strobes that set the charge.

## Read deck stopped at INBUS

A read deck at chgtol 3e-13 stopped at ss_cold on "timestep too small" at INBUS, which is held by a
50 ohm source while the cells are read. The read decks run at chgtol 1e-13 with trtol 15, which moves no
read by more than 0.02 mV from chgtol 1e-13 alone and passes at every corner.

## Tolerance phases started by the tran command

An `option` command given between `stop` and `resume` left the resumed transient at its starting
tolerances when the transient was started by a `tran` command in the control block (ngspice 45 here,
shown by a small RC deck whose step count did not change between reltol 1e-2 and 1e-6 after the stop).
Started from a `.tran` card by `run`, as the channel and pulse benches do, the same change takes effect
(228 against 759 points in that deck). The first model capture deck used `tran`, so its tight phases
never applied. The model bench now sets its tolerances once a deck.

## Time steps of the channel bench doubled under d_cosim

The first channel bench driven by the sequencer through d_cosim took 2 500 steps for the first 40 ns
against 1 270 with PWL controls, 2.0 times, and the same with the clock from a PWL source and only the
other controls from d_cosim. ngspice lowers trtol from 7 to 1 in any deck with A devices ("Reducing
trtol to 1 for xspice 'A' devices"), which shortens every step. The bridges carry logic only, so the
channel, pulse and power decks set `xtrtol=7`, the value every other bench runs at: 1 217 steps for the
same 40 ns.

## Sequencer events in the past of a long step

With d_cosim's delay at 1 ns, a loose time step of several ns that passed one of the sequencer's read
slot events made d_cosim truncate a step that ngspice had taken, and the Icarus side printed "time
reversal" three times in a run, which voids it. A delay of 12 ns, longer than any step, ran the logic
12 ns ahead of the bench, and the sequencer then took POS 8.5 ns after RUN fell in its own time, before
the channel had stopped (pos_read 14 against 3), and a read slot event of that run also stopped on a
time step of 1e-20 s. The delay is back at 1 ns, and a PWL source on its own resistor puts a time mark
10 ps before each output that follows a quiet stretch, which costs about 1 100 steps a corner.

## Channel bench stopped on time steps of 1e-20 s under d_cosim (attempts 1 to 6)

With the sequencer driving the channel through d_cosim, the channel bench stopped at ss_cold and
sf_cold on "timestep too small" (1.25e-20 s, an eighth of ngspice's smallest step at a 10 ns maximum)
during the loose capture of the test_high pass (2.66 us), once at "node clkp" and once with no cause
given. ngspice then restarted the transient, d_cosim could not reuse its Icarus image, and the run hung
with its threads waiting on each other until it was killed. The same loose set (damped trapezoidal
steps, xmu 0.3, reltol 1e-3, chgtol 1e-13) ran every corner with PWL controls. Runs of the same
netlist to the end, at ss_cold and sf_cold:

| Attempt | Loose set | ss_cold | sf_cold |
|---|---|---|---|
| 1 | the CI run's (xmu 0.3) | stopped at 2.668 us | stopped at 2.663 us |
| 2 | no POS bridge into d_cosim | stopped at 2.663 us (node clkp) | |
| 3 | POS bridge with a window of 0.3 to 0.7 VDD | stopped at 2.668 us | |
| 4 | trtol 1 (XSPICE's own) | | stopped at 2.717 us (node in) |
| 5 | chgtol 1e-14 | ran, 14 777 steps | stopped at 4.225 us |
| 6 | undamped (xmu 0.5) | ran, 15 cells | ran, 0 cells: the reads ring for 41 to 43 ns |
| 7 | gear throughout | stopped at 13.6 ns | |
| 8 | xmu 0.4 | ran, 16 cells, 10 386 steps | ran, 16 cells, 10 535 steps |

The loose set is now xmu 0.4. The cause of the collapse was not found: every failure was a Newton
iteration that did not converge at any step size at one time point, in a stretch of the run where
nothing else happens, which points at the bridges' outputs rather than at a device.

## Channel bench over 12 CPU-minutes a corner under d_cosim (attempts 1 to 3)

Attempt 1: XSPICE's trtol of 1 doubled the steps of a capture, and `xtrtol=7` brought them back (2 500
to 1 217 steps over the first 40 ns). Attempt 2: time marks after every sequencer event, clock edges
included, gave 11 211 steps at tt; marks only after the events that follow a quiet stretch gave
10 629. Attempt 3: the steps a phase of the tt run show where the rest goes: 5 125 in the five 20 ns
tight windows, 3 782 in the reads (1 114 of them in the pass whose reads see a clock period), 923 in
the loose part of the captures and about 800 elsewhere. A 1.5 ns shorter tight window and one mark a
slot fewer would save about 680 steps (6%), not enough, and each change of the loose set so far moved
the point where the bench's time steps collapse (see above), so neither was taken. Run alone on this
machine the bench takes 13.6 CPU-minutes at tt, and the last bench with PWL controls 13.0 beside it
(11 492 steps): under d_cosim each step costs about 12% more CPU. The whole sign-off run stays within
its 150 CPU-minutes in two of the last three CI runs (142 and 148) and crossed it in the third (152),
on the same circuits and benches, so the whole run is also pending (ci_cpu).
