# lynwavebuffer datasheet

lynwavebuffer is a 16-cell analog waveform memory for one channel of a SiPM timing-readout chip on IHP
SG13G2. It samples its input at 1 GS/s from a 500 MHz clock, holds the leading edge of a photodetector
pulse on MIM capacitors, and reads the cells back one at a time through PMOS source followers and an
OTA into a 2 pF pad at 20 MS/s. A test mode puts a DC level from a tester pin on the input bus, so that
every cell and the stop position can be checked without a signal source. A test sequencer in
SystemVerilog runs captures and read-outs, and a real-number model of the channel serves a chip's
simulations.

Each figure below names the run that produced it and whether it comes from the schematic, from the
extracted array (Magic, capacitance only, with the other blocks as schematics) or from the model.
Unless a figure says otherwise, it comes from the `signoff run` of the final CI run, whose corners
are listed under Operating conditions. The pointer_stop and pointer_edge figures come from `signoff
sim` runs of the same ring, which no row uses, and the crossed corners from a `make crossed` run.

## Block diagram

```
 CLKP,CLKN      RUN,RSTB                              POS[3:0]
    |              |                                     ^
+---v--------+ PH1,PH2 +v--------------------------------+   |
| lwb_clkgen |-------->| lwb_ring: 8 x (master+slave)    |---+
+------------+         +--------------+------------------+
                                      | STRB/STRBB[15:0]
IN ---->+-----------+ INBUS +---------v---------------------+ RBUS +-------------+   +---------+
VTEST ->| lwb_inmux |------>| lwb_array: 16 cells, 2 dummies|----->| lwb_readbus |-->| lwb_ota |--> OUT
TEST -->+-----------+       | TG, MIM, PMOS follower, RSEL  |      +------^------+   +----^----+  2 pF
                            +---------------^---------------+       PREB  |   VBP,VPRE  | VBN
                 RADDR[3:0],REN +-----------+-+                    +------+-------------+----+
                 PRE ---------->| lwb_decoder | RSELB[15:0], PREB  | lwb_bias (constant gm)  |
                                +-------------+                    +-------------------------+
```

An 8-stage ring of static master-slave latches holds a single 1. Both the master and the slave output
of every stage strobe a cell through identical, equally loaded drivers, the feedback stage included,
so a 500 MHz clock gives 16 strobes a turn 1 ns apart with no DLL and no step where the ring closes,
while CLKP and CLKN switch together. A skew or duty error of the pair moves every other instant by the
same time, and the test sequencer's CLKN, one inverter after its CLKP, does so.
Each cell is a transmission gate onto a 100 fF MIM capacitor, a PMOS source follower in its own n-well
tied to its source, and a changeover that connects the follower to the read bus when selected and
clamps its source otherwise. The sampling side runs on sg13_lv devices from VDD, the read side on
sg13_hv devices from VDDHV.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| IN | input | analog | signal, 0.70 to 0.95 V, from a 50 ohm source |
| VTEST | input | analog | tester DC level, 0.70 to 0.95 V |
| TEST | input | VDD | high connects VTEST to the input bus and opens IN |
| CLKP, CLKN | input | VDD | complementary clock, switching together, 500 MHz nominal, 50 ps edges |
| RSTB | input | VDD | low, with RUN low, loads the pointer so that cell 0 is strobed first |
| RUN | input | VDD | asynchronous; rising starts sampling and falling stops it |
| RADDR[3:0], REN | input | VDD | read address, and read enable (low between slots) |
| PRE | input | VDD | read-bus precharge, held high while idle |
| POS[3:0] | output | VDD | stop position, the cell index of the newest sample |
| OUT | output | VDDHV | buffered cell level into a 2 pF pad |
| VDD, VDDHV, VSS | supply | | 1.2 V, 3.3 V, ground |

Cell i is strobed by master latch i/2 for even i and by slave latch (i-1)/2 for odd i. After a stop the
oldest sample sits in cell POS + 1 (mod 16).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.20 | 1.32 | V |
| VDDHV | 3.0 | 3.3 | 3.6 | V |
| Temperature | -20 | 27 | 85 | C |
| IN, VTEST (stored span) | 0.70 | | 0.95 | V |
| Source impedance of IN and VTEST | | 50 | | ohm |
| Clock period (ring cleared at power-up, see Capture) | 1.0 | 2.0 | held | ns |
| Read slot | 50 | | | ns |
| Load on OUT | | 2 | | pF |

The corners of the characteristics are tt (tt, 27 C, 1.20 V, 3.30 V), ss_cold (ss, -20 C, 1.08 V,
3.00 V, passives wcs), ff_hot (ff, 85 C, 1.32 V, 3.60 V, passives bcs) and sf_cold (sf, -20 C, 1.08 V,
3.60 V). doc/crossed_corners.md gives the shortest bench of each block at 13 crossings of these ranges.

IN and VTEST must stay below 0.997 V while any cell holds a sample, through the last turn of a capture
and the whole read-out (overrange bench, ff, 85 C, VDD 1.08 V, extracted; 1.23 V at VDD 1.32 V). Above
that level the off PMOS of a held cell conducts and moves its sample by more than 5 mV in 500 ns. The
input bus is neither clamped nor isolated.

## Electrical characteristics

The table gives each figure at the four corners, from the final CI run (`.ci/run` in a fresh clone,
`signoff run` on both configurations). Extracted means the array's extracted netlist with the other
blocks as schematics.

| Parameter | tt | ss_cold | ff_hot | sf_cold | Unit | Limit | Source (bench) |
|---|---|---|---|---|---|---|---|
| Sampling rate (500 MHz clock) | 1 | 1 | 1 | 1 | GS/s | | channel |
| Cells read back in both modes, two levels, ramp, POS right | 16 | 16 | 16 | 16 | cells | at least 16 | extracted (channel) |
| Read gain, IN to OUT | 0.985 to 0.993 | 1.006 to 1.024 | 0.961 to 0.969 | 0.968 to 0.977 | | 0.80 to 1.05 | extracted (channel) |
| Ramp step a cell after the per-cell fit | 14.4 to 16.8 | 14.6 to 17.3 | 14.2 to 16.8 | 14.8 to 16.9 | mV | 15.6 +- 5 | extracted (channel) |
| Input bandwidth, 50 ohm to the far cell at 0.70 V | 891 | 554 | 1351 | 1084 | MHz | at least 400 | extracted (bandwidth) |
| Readback INL, 7 levels after gain and offset fit | 1.72 | 1.25 | 2.22 | 2.20 | mV | at most 2.5 | extracted (inl) |
| Input-referred read noise | 0.48 | 0.42 | 0.56 | 0.44 | mV rms | at most 0.8 | estimate, kT/C plus .noise (noise) |
| Hold droop over 500 ns | 0.086 | 0.020 | 0.262 | 0.122 | mV | at most 5 | extracted (droop) |
| Storage node capacitance, worst cell | 117.5 | 127.4 | 107.8 | 117.6 | fF | at most 126 | extracted (storage, lwb_array) |
| Power while sampling, both supplies (0.55 from VDD, 1.29 from VDDHV) | 1.84 | | | | mW | at most 3.5 | extracted (power) |
| Output buffer phase margin into 2 pF | 74.7 | 75.7 | 72.8 | 74.7 | deg | at least 60 | extracted (ota_loop) |
| Bias start-up after VDDHV reaches 90% | 0.65 | 0.83 | 0.49 | 0.64 | us | at most 2 | schematic (startup) |
| Read settling from REN rising, to 1 mV | 22.2 | 23.4 | 23.8 | 22.3 | ns | | extracted (channel) |
| RUN margin to the retiming edges | 469 | 446 | 478 | 464 | ps | at least 200 | extracted (channel) |
| Ring from a 1 ns clock (ring cleared at power-up, see Capture) | 16 | 16 | 16 | 16 | cells | at least 16 | extracted (pointer_1ns) |
| Model against the whole transistor channel | 1.19 | 1.03 | 1.99 | 1.32 | mV | at most 3 | model and extracted (model) |
| Whole channel at 2 GS/s from a 1 GHz clock (stretch) | 16 | | | | cells | at least 16 | extracted (channel_2g) |

Under mismatch at ss_cold (30 fixed-seed samples) the pointer reads 16 in every sample with sampling
instants 974 to 1022 ps apart while CLKP and CLKN switch together, and the read path reads every cell
within its window, the follower offsets spreading over 13 to 27 mV within one sample (pointer and
readout benches). The untrimmed pedestal, the same in both modes, is what the per-cell gain and offset
fit removes; the ADC's input range must cover the read span plus 50 mV on either side.

The droop bench strobes two cells from kit buffers, which hold a sample nearer IN than the ring's
strobes do. A sample captured by the ring is held higher, nearer VDD, and droops more than these
figures at ff_hot and at VDD 1.08 V.

## Capture

While RUN is high the ring shifts its 1 on every clock edge. Each strobe is high for one clock period
and overlaps its neighbour by half a period, so every cell tracks for 2 ns and samples on the falling
edge of its own strobe. RUN is retimed on both clock edges, and each retimed copy enables one bank of
latches and changes only while that bank is opaque. A stop can land on either clock phase, so all 16
positions are reachable. RSTB only loads a start latch that drives no cell. The latches power up in any
state and clear within three clock edges of a 500 MHz clock, so the clock must run for four edges before
RSTB is asserted. At ss_cold a 1 ns clock does not clear a ring that powers up with every latch at 1, so
the edges before the first RSTB after power-up must be given at 500 MHz. Once the ring is clear it
shifts and stops from a held clock up to a 1 ns clock period.

| Parameter | Value | Run |
|---|---|---|
| Clock edges before RSTB | at least 4 | pointer bench |
| RUN against the clock | a quarter period after an edge | pointer_edge bench |
| RUN sampled after each clock edge | 7 to 30 ps | pointer_edge bench, every corner (signoff sim, outside CI) |
| RUN margin to the retiming edges, 500 MHz, sequencer launch | 446 to 478 ps | channel bench, every corner |
| RUN margin to the retiming edges, 1 ns clock | 174 to 203 ps | pointer_1ns bench, every corner |
| Last strobe falls after RUN falls | 2.2 to 3.6 ns (third clock edge) | pointer_stop and pointer_edge benches (signoff sim, outside CI) |
| Latest strobe rise after RUN falls | 1.52 ns (ss_cold) | pointer_stop bench (signoff sim, outside CI) |
| Sampling instants 1 ns apart, 30 mismatch samples, CLKP and CLKN switching together | 974 to 1022 ps | pointer bench, ss_cold |
| Edges after a test level change before the stop | at least 48 | channel bench |

RUN reaches the retiming latches through two inverters whose delay follows the clock generator over
the corners, so it is sampled 7 to 30 ps after each clock edge. RUN should therefore change a quarter
period after a clock edge. The test sequencer launches it so, from a copy of its clock a quarter period
later.

A stop takes three clock edges. The first edge after RUN falls still launches one strobe, and no later
edge does. A strobe launched just before RUN fell may also rise after it, so one or two strobes rise
after RUN falls. The last strobe falls on the third edge after RUN falls, and POS then holds the index
of that cell. For N clock edges between RUN rising and RUN falling, each a quarter period from an edge,
POS is (N - 2) mod 16. A RUN that falls between a clock edge and the sampling instant just after it
counts as falling before that edge. From then on no strobe rises until the next start.

The ring is static, so once those three edges have passed CLKP and CLKN may be held at either level
while the cells are read. The clock must be restarted for four edges before the next RSTB. RUN must not
fall while the clock is held: the two high strobes would then stay high and their cells keep tracking
through the hold, and a third strobe rises on the first edge after it.

In test mode a tester sets VTEST, runs at least 48 clock edges after any level change, so that the
charge each newly strobed cell brings onto the input bus has settled, stops, reads POS and all 16
cells, and repeats at a second level.

VDD and VDDHV may come up in either order. A VDD detector on VDDHV in the decoder and in the input mux
holds every level shifter in its safe state until VDD passes 0.74 to 0.87 V: every select off, the
precharge off and both mux gates off. On the way up VDDHV draws at most 1.42 times its quiescent
current averaged over any 50 ns (supply_order bench at tt, ss_cold and sf_cold, 2 us ramps, extracted
array; up to 3.3 times at its peak, for a few ns, as the read bus first drops to its precharge level).

## Read-out

A read slot lasts 50 ns. RADDR changes while REN is low, PRE holds the read bus at its precharge level
for 4 ns after the address has changed (2 ns and 6 ns into the slot), REN rises no earlier than PRE
falls and selects the cell, the follower and the bus load settle the read bus, and the external ADC
samples OUT 45 ns into the slot. PRE is held high between reads so that the bus and OUT wait at the
precharge level. A deselected follower has its source clamped to VSS, so the charge frozen at the
sampling instant does not depend on the read history of the cell.

| Time in the slot | Event (test sequencer) |
|---|---|
| 0 | REN falls, PRE rises |
| 2 ns | RADDR changes |
| 6 ns | PRE falls, REN rises |
| 45 ns | the ADC samples OUT |
| 50 ns | next slot |

OUT settles to within 1 mV of its end-of-slot level 22 to 24 ns after REN rises, the select change,
at every corner (channel bench, extracted array, worst slot of five passes). The address must
therefore be stepped while REN is low, at the start of the slot, so that a whole settling time lies
between the select change and the ADC's sample at 45 ns, with about 15 ns to spare.

The ADC's input range must cover the read span plus 50 mV of untrimmed pedestal on either side, the
window in which the readout bench judges every cell. The oldest sample sits in cell POS + 1 (mod 16).

## Test sequencer

rtl/lwb_sequencer.sv is synthesisable SystemVerilog that runs one capture and read-out of the channel
for each start pulse, from the 500 MHz clock and a copy of it a quarter period later. It passes the
clock to CLKP and CLKN through a latch-based clock gate of its own (the kit's sg13g2_lgcp_1 after
synthesis), loads the ring with RSTB after four edges, launches RUN a quarter period from the clock
edges, stops after the programmed count on the chosen half period, holds CLKP low through the 16 read
slots, steps RADDR with PRE and REN at 20 MS/s, and compares the POS read after the stop with the one
its settings give. Its settings are taken when start is sampled.

| Setting | Bits | Effect |
|---|---|---|
| test_mode | 1 | TEST high for the capture: the cells sample VTEST |
| level_high | 1 | the injection level select given to the tester (LEVEL) |
| stop_count | 8 | whole clock periods S from RUN rising to RUN falling, at least 1 |
| stop_phase | 1 | RUN falls half a period later (P), so that POS = (2S + P - 2) mod 16 reaches all 16 cells |
| read_clock | 1 | one clock period passes the gate 40 ns into every read slot |

| Status | Bits | Content |
|---|---|---|
| busy, done | 1, 1 | a sequence is running, the last one has ended |
| pos_expected | 4 | (2S + P - 2) mod 16 |
| pos_read | 4 | POS read before the first slot |
| pos_error | 1 | the two differ |

A sequence lasts (409 + S) clock periods, 866 ns at S = 24. The README lists every port and register,
and doc/sequencer.md the timeline cycle by cycle. Its self-checking
testbench runs it against the model over all 16 stop positions, both modes and both levels (2 178
checks, no failure), its reset test in Icarus leaves no output unknown, and the kit's stock OpenROAD
flow routes it (553 cells, 8 715 um2) with no violation and slacks of +0.044 ns at the slow and
+0.163 ns at the fast corner with a 5% derate, with its clock at 2 ns (sequencer and flow benches of
the final CI run).

## Model

model/lwb_channel_model.sv is a real-number SystemVerilog model of the channel for a chip's
simulations, with IN, VTEST and OUT as reals and the digital pins as logic. The ring, RUN's retiming,
the stop and POS follow the transistors cycle by cycle. Cell i reads back

    OUT = pedestal_i + gain_i x v(t_sample,i) - droop_i x (t - t_sample,i)

where t_sample,i is the fall of its strobe plus the cell's own sampling offset, and pedestal_i and
gain_i are those of the mode in which the cell sampled (IN through the signal gate, or VTEST through the
test gate). OUT goes to the precharge level while PRE is high and settles toward the addressed cell
through the read path's time constant while REN is high. The parameters come from a file named by
`+lwb_params=PATH`, which the model bench writes from simulations at the corner on the netlists that
the channel simulates: captures at 0.70, 0.825 and 0.95 V in each mode strobed by the channel's own
clock generator and ring from a 500 MHz clock, a read-out of the normal-mode captures (pedestal and
gain of every cell in each mode), a 500 ns hold (droop) and the strobes of one capture (offsets).
Without the file the model uses nominal tt values.

| Parameter (model bench, final CI run) | tt | ss_cold | ff_hot | sf_cold | Unit |
|---|---|---|---|---|---|
| Pedestal, normal mode, over the cells | 1.1940 to 1.1986 | 1.1870 to 1.1925 | 1.2298 to 1.2340 | 1.1691 to 1.1746 | V |
| Gain, normal mode, over the cells | 0.991 to 0.997 | 1.011 to 1.018 | 0.968 to 0.973 | 0.975 to 0.982 | |
| Pedestal, test mode, over the cells | 1.1967 to 1.2023 | 1.1911 to 1.1971 | 1.2316 to 1.2389 | 1.1714 to 1.1770 | V |
| Gain, test mode, over the cells | 0.985 to 0.991 | 1.003 to 1.011 | 0.961 to 0.969 | 0.970 to 0.977 | |
| Sampling offset after the clock edge | 422 to 424 | 667 to 670 | 301 to 302 | 526 to 528 | ps |
| Droop, worst cell | 0.19 | 0.04 | 0.62 | 0.27 | mV/us |
| Read settling time constant | 2.48 | 2.72 | 2.03 | 2.07 | ns |
| Model against the whole transistor channel, worst settled cell and level | 1.19 | 1.03 | 1.99 | 1.32 | mV |

The last row compares the model with one normal-mode capture and read-out of the whole transistor
channel at the corner, with the input in flat stretches at the three levels, over the 8 cells that
sampled a settled level. The model reads up to 2.0 mV low at 0.70 V, up to 0.6 mV high at 0.825 V and
up to 1.0 mV low at 0.95 V. Part of this is the input bus, which couples to every held sample by about
0.4%. The model's cells hold what they sampled, while in the channel the input moved on to 0.825 V
after the stop.

The model's transfer is linear by construction, so its long records show the spread between cells,
the droop over the reads and the timing of a 1 GS/s record, and not the transistor INL, which the inl
row judges. `make model-sweep` ran 101 levels and 1 000 SiPM-like pulses at random phases and stop
positions through it (doc/model_sweep.md): the cells spread 1.65 mV before their own calibration and
0.14 mV after it, and a pulse's onset is found within -88 to +122 ps (sigma 74 ps) by interpolating
between two samples, the error of a 1 GS/s record of a 1 ns edge.

## Layout

![array layout](lwb_array.png)

layout/lwb_array.tcl draws lwb_cell once from the kit's device generators and places it 18 times at a
10.4 um pitch in one orientation, cells 0 to 15 between one end dummy on each side. INBUS runs along
the top on Metal3, 4.5 um wide, and RBUS along the bottom on Metal4, with VSS rails between them. By
hand INBUS has 3.7 ohm end to end (41.6 squares at 0.088 ohm/sq, 4.3 ohm at the high corner), under a
tenth of the 50 ohm source, because extraction gives capacitance only. The strobes enter from the ring
side (top) and the selects from the decoder side (bottom). The MIM sits below the sampling switches
with TopMetal1 to VSS over its top plate only, and no strobe line runs near its bottom plate, the
storage node. Each follower has its own n-well tied to its source, and the thick-oxide marker comes
with every hv device from the generator.

## Typical curves

Every curve below was redrawn by `make plots` or `make model-sweep` from the run it names.

![pulse read back](pulse_readback.png)

A SiPM-like pulse (1 ns rise from 0.70 to 0.95 V, 4 ns fall) from 50 ohm, sampled at 1 GS/s, stopped
10 ns after its onset and read back oldest cell first (`make pulse`, tt, extracted array, controls
from the test sequencer).

![read slots](readout_slots.png)

OUT through the 16 read slots of the same run.

![inl residual](inl_residual.png)

Readback residuals of one cell after its gain and offset fit, 7 levels taken in a scrambled order
(inl bench, tt, extracted array).

![bandwidth](bandwidth.png)

Transfer from the 50 ohm source to the far cell at 0.70 V with its neighbour tracking (bandwidth
bench, tt, extracted array).

![noise spectrum](noise_spectrum.png)

Input-referred noise density of the read path (.noise at OUT over the channel gain) beside the kT/C
part (noise bench, tt, extracted array). It is an estimate, because ngspice has no periodic noise
analysis and its devices are silent in a transient.

![droop](droop.png)

Change of two held cells over 500 ns of hold, at tt and ff_hot (droop bench, extracted array). The
bench strobes the two cells from kit buffers, which hold a sample nearer IN than the ring's strobes
do; a sample captured by the ring is held higher, nearer VDD, and droops more than these curves at
ff_hot and at VDD 1.08 V.

![model linearity](model_linearity.png)

![model pulse timing](model_pulse_timing.png)

The model's records (`make model-sweep`, parameters from the model bench at tt).
