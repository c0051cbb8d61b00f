# lynwavebuffer

lynwavebuffer is a 16-cell analog waveform memory for one channel of a SiPM timing-readout chip on
IHP SG13G2. It samples its input at 1 GS/s, holds the leading edge of a photodetector pulse on MIM
capacitors (97 fF nominal, about 114 fF on the storage node at tt), and reads the cells back one at a
time through PMOS source followers and an OTA into a 2 pF pad at 20 MS/s. A test mode puts a DC level from a tester pin on the input bus, so that every cell
and the stop position can be checked without a signal source.

Sampling is fully synchronous. An 8-stage ring of static master-slave latches holds a single 1, and
both the master and the slave output of every stage strobe a cell through identical, equally loaded
drivers, the feedback stage included. A 500 MHz clock therefore gives 16 strobes a turn 1 ns apart,
with no DLL to lock and no step where the ring closes, and the sampling rate follows the clock.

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

The sampling side (clock generator, ring, sample switches) uses sg13_lv devices on VDD (1.08 to
1.32 V). The read side (followers, read switches, level shifters, bus, OTA, bias) uses sg13_hv devices
on VDDHV (3.0 to 3.6 V). The stored span is 0.70 to 0.95 V.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| IN | input | analog | signal, 0.70 to 0.95 V, from a 50 ohm source |
| VTEST | input | analog | tester DC level, 0.70 to 0.95 V |
| TEST | input | VDD | high connects VTEST to the input bus and opens IN |
| CLKP, CLKN | input | VDD | complementary 500 MHz clock |
| RSTB | input | VDD | low, with RUN low, loads the pointer so that cell 0 is strobed first |
| RUN | input | VDD | asynchronous, rising starts sampling and falling stops it |
| RADDR[3:0], REN | input | VDD | read address, and read enable (low between slots) |
| PRE | input | VDD | read-bus precharge, held high while idle |
| POS[3:0] | output | VDD | stop position, the cell index of the newest sample |
| OUT | output | VDDHV | buffered cell level into a 2 pF pad |
| VDD, VDDHV, VSS | supply | | 1.2 V, 3.3 V, ground |

Cell i is strobed by master latch i/2 for even i and by slave latch (i-1)/2 for odd i. After a stop the
oldest sample sits in cell POS + 1 (mod 16).

## Operation

While RUN is high the ring shifts its 1 on every clock edge. Each strobe is high for one clock period
and overlaps its neighbour by half a period, so every cell tracks for 2 ns and samples on the falling
edge of its own strobe. RUN is retimed on both clock edges, and each retimed copy enables one bank of
latches and changes only while that bank is opaque. A stop can land on either clock phase, so all 16
positions are reachable. RSTB only loads a start latch that drives no cell. The latches power up in any
state and clear within three clock edges, so the clock must run for four edges before RSTB is asserted.
The ring runs from any clock period down to 1 ns.

A stop takes three clock edges. The first edge after RUN falls still launches one strobe, and no later
edge does. A strobe launched just before RUN fell may also rise after it, so one or two strobes rise
after RUN falls, the latest 1.47 ns after it at ss_cold. The last strobe falls on the third edge after
RUN falls (2.4 to 3.5 ns at 500 MHz), and POS then holds the index of that cell. From then on no strobe
rises until the next start.

The ring is static, so once those three edges have passed CLKP and CLKN may be held at either level
while the cells are read. The clock must be restarted for four edges before the next RSTB. RUN must not
fall while the clock is held: the two high strobes would then stay high and their cells keep tracking
through the hold, and a third strobe rises on the first edge after it.

A read slot lasts 50 ns. RADDR changes while REN is low, PRE holds the read bus at VPRE for 5 ns, REN
then selects the cell, the follower and the bus load settle RBUS, and the external ADC samples OUT 45 ns
into the slot. PRE is held high between reads so that RBUS and OUT wait at VPRE. A deselected follower
has its source clamped to VSS, so the charge frozen at the sampling instant does not depend on the read
history of the cell. The ADC's input range must cover the read span plus 50 mV of untrimmed pedestal on
either side, the window in which the readout bench judges every cell.

In test mode a tester sets VTEST, runs at least 48 clock edges after any level change, stops, reads POS
and all 16 cells, and repeats at a second level.

VDD and VDDHV may come up in either order. A VDD detector on VDDHV in the decoder and in the input mux
holds every level shifter in its safe state until VDD passes 0.74 to 0.87 V: every RSELB high, PREB high
and both mux gates off. On the way up VDDHV draws at most 1.25 times its quiescent current averaged over
any 50 ns (2.2 times at its peak, for a few ns, as RBUS first drops to VPRE).

The absolute maximum on IN and VTEST is 0.997 V at ff, 85 C and VDD 1.08 V (1.23 V at VDD 1.32 V). Above
it the off PMOS of a held cell conducts and moves the held sample by more than 5 mV in 500 ns, because
its gate and well sit at VDD. The limit holds while any cell holds a sample, through the last turn of a
capture and the whole readout. INBUS is neither clamped nor isolated yet (see Open items).

## Running

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 PDK under `$PDK_ROOT`, Magic and
KLayout with the kit's set-up, Tcl 8.6, GNU make, GNU time and `signoff`, the sign-off command installed
on the design machines. `.ci/run` installs Tcl, make and time where they are missing.

| Command | What it does |
|---|---|
| `make channel` | The whole channel in transistors at tt, on the extracted array: five passes sampled and read back, then the readback table (volts at OUT, one row a cell in address order). |
| `make check` | The unit tests of the project's measurements, a check that the committed stimuli and test cases match their generators, the array's GDS, then `signoff run` on signoff/lwb_array.toml and on signoff/lynwavebuffer.toml, and the pending list. This is what CI runs. |

`make layout` draws the array into build/layout/lwb_array.gds, and `make layout-plot` redraws
doc/lwb_array.png from it (Magic, and pnmtopng from Debian's netpbm). `make pulse` samples a SiPM-like
pulse (1 ns rise from 0.70 to 0.95 V, 4 ns fall) and prints the 16 reads in sampling order, and `make
plots` redraws the pulse figures in doc/ from that run (gnuplot). `make crossed` runs every block's
shortest bench at the crossings of corners/crossed.toml and writes doc/crossed_corners.md.

## Sign-off

`signoff` is the project's sign-off tool: the project cannot be signed off without it, and only a run
whose last line reads SIGNOFF PASS is signed off. signoff/lynwavebuffer.toml (kind models) runs every
bench at the corners and mismatch samples of the locked limits (signoff/lynwavebuffer.limits.toml, an
unchanged copy of the locked file) and holds each figure to its row. It simulates the array's extracted
netlist and the other blocks' schematics. signoff/lwb_array.toml (kind analog) holds the drawn array to
zero DRC errors, an LVS match and its own row, the storage-node capacitance. A row that is not met, or a
part of the specification not built yet, stands in signoff/pending with its reason, and the verdict is
then SIGNOFF OPEN. No release is cut while a row stands there.

| Corner | Process | VDD (V) | VDDHV (V) | Temperature (C) | Passives |
|---|---|---|---|---|---|
| tt | tt | 1.20 | 3.30 | 27 | typical |
| ss_cold | ss | 1.08 | 3.00 | -20 | wcs |
| ff_hot | ff | 1.32 | 3.60 | 85 | bcs |
| sf_cold | sf | 1.08 | 3.60 | -20 | typical |

Beside the locked rows the configuration holds rows of its own, for cases that the locked corners
leave out:

| Row | Figure | Limit | Where |
|---|---|---|---|
| clock_1ns | pointer_1ns.strobes_ok, the ring from a 1 ns clock | at least 16 | every corner |
| supply_order | supply_order.orders_ok, safe state until VDD is up in three supply orders | at least 3 | tt, ss_cold, sf_cold |
| supply_current | supply_order.ihv_ratio, worst 50 ns mean of VDDHV current over its quiescent value | at most 1.5 | tt, ss_cold, sf_cold |
| input_range | overrange.abs_max_v, absolute maximum on IN and VTEST | at least 0.95 V | ff_hot at VDD 1.08 V |

Two planted faults are [[fault]] entries, each applied by signoff to a copy of the project:
tests/faults/ota_short_nulling_resistor.patch (the OTA's nulling resistor 1 um long instead of 8 um,
caught by the stability row) and tests/faults/follower_well_on_vddhv.patch (every follower's n-well
strapped to VDDHV in the layout, caught by LVS).

## Results

Every figure below comes from one `signoff run signoff/lynwavebuffer.toml` in a fresh clone (the
command that CI runs, here through `.ci/run`), on the schematic with estimated wire loads. Two such runs
gave the same figures. Nothing is extracted yet, and no
figure comes from the model.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | Status |
|---|---|---|---|---|---|---|
| function_typical, cells read back in both modes | at least 16 | 16 | | | | met |
| function, cells read back at every corner | at least 16 | 16 | 16 | 16 | 16 | met |
| mismatch_pointer, 30 samples | at least 16 | | 16 in all 30 | | | met |
| mismatch_read, 30 samples | at least 16 | | 14 in 2 samples, 16 in 28 | | | pending |
| bandwidth, 50 ohm to the far cell at 0.70 V (MHz) | at least 400 | 890 | 561 | 1320 | 1075 | met |
| inl, 7 levels after gain and offset fit (mV) | at most 2.5 | 1.86 | 1.31 | 2.31 | 2.28 | met |
| noise, kT/C plus .noise estimate (mV rms) | at most 0.8 | 0.47 | 0.41 | 0.54 | 0.43 | met |
| droop over 500 ns (mV) | at most 5 | 0.10 | 0.02 | 0.36 | 0.15 | met |
| power while sampling, both supplies (mW) | at most 3.5 | 1.73 | | | | met |
| stability, phase margin into 2 pF (deg) | at least 60 | 71.4 | 72.3 | 69.8 | 71.6 | met |
| startup, bias settled after 90% of VDDHV (us) | at most 2 | 0.66 | 0.84 | 0.49 | 0.64 | met |
| model, logic and flow rows | | | | | | not built, pending |

The channel's read gain from IN to OUT is 1.014 to 1.020 at tt and 0.991 to 1.038 over the corners,
against a window of 0.80 to 1.05. Its ramp pass rises 14.8 to 16.4 mV a cell against 15.6 +- 5 mV.
Power splits into 0.46 mW from VDD and 1.27 mW from VDDHV at tt. Under mismatch at ss_cold the sampling
instants stay 976 to 1025 ps apart, and the follower offsets spread over up to 27 mV within one sample.
The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in a transient. The droop figures are small but real (they hold at reltol 1e-6), so the bench
lists droop_mv under `as_printed` to keep signoff from reading it as a unit slip.

![pulse read back](doc/pulse_readback.png)

The plot above is the pulse bench at tt (`make pulse`, schematic): a SiPM-like pulse from a 50 ohm
source, stopped 10 ns after its onset and read back oldest cell first. The plot below is OUT through the
16 read slots of the same run.

![read slots](doc/readout_slots.png)

## Benches

Each bench is a plain ngspice deck in benches/, whose transients give their maximum step and print
`steps = N`. Steps and CPU time are from the tt run of the same `signoff run` (one sample for the
mismatch benches, at ss_cold).

| Bench | Holds | Prints | Steps | CPU |
|---|---|---|---|---|
| channel | lwb_channel | cells_ok over five passes, POS of each, gains, ramp steps | 35 455 | 32 min |
| power | lwb_channel | sampling_mw over two turns after the first | 2 635 | 2.8 min |
| pointer | clkgen, ring, array | strobes_ok, spacing_min_ps, spacing_max_ps | 2 033 | 1.3 min |
| readout | array, decoder, readbus, ota, bias | cells_ok, read offsets | 2 698 | 0.8 min |
| bandwidth | inmux, array | f3db_mhz (.ac) | | 0.3 s |
| inl | inmux, array, read side | inl_pp_mv | 8 176 | 1.9 min |
| noise | array, read side | input_noise_mv (.noise) | | 8 s |
| droop | inmux, array | droop_mv | 729 | 4 s |
| ota_loop | ota, bias, readbus, decoder | phase_margin_deg | | 4 s |
| startup | bias, readbus, ota, decoder | settle_us (0.2 and 100 us ramps) | 1 187 and 2 233 | 19 s |
| pulse | lwb_channel | the 16 reads of a pulse, for the plot (no row, so not in CI) | 6 839 (`make pulse`) | |

The channel bench is over its plan of 35 000 steps and 15 minutes: it takes 29 to 32 minutes of CPU
at each corner, and the whole CI run took 32 minutes (1921 s) on 8 cores. Its five passes are two normal-mode DC passes (0.70 and
0.95 V, stops after 21 and 24 edges), two test-mode passes (48 and 49 edges, each following the other
level) and a normal-mode 250 mV ramp over 16 ns (27 edges). After every stop the input steps by 250 mV
before the first read. The clock runs four edges before RSTB, because the ring clears its power-up state
within three. The channel, pulse and pointer benches run trapezoidal integration at reltol 2e-4 and the
readout and power benches gear at reltol 1e-3, all with KLU, where signoff's default is gear at 1e-4.
The pointer choice was compared with gear at 1e-4 on the same netlist (every timing figure within 1 ps),
and so was the readout choice (every read within 0.1 mV). The channel choice was not compared on the
same netlist. Gear at 1e-3 was refused for it because it scattered the ramp steps by up to 3.5 mV, and its
ramp steps at trapezoidal 2e-4 (14.8 to 16.4 mV) are as tight as those of an earlier gear 1e-4 run on a
previous netlist (14.4 to 16.6 mV). The power figure at gear 1e-3 was not compared.

## Files

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, lwb_channel.spice connects them |
| layout/ | the array's Magic script and the script of its plot |
| benches/ | the ngspice decks, channel_rig.inc and pointer_rig.inc (sources and loads), and the generated stimuli |
| tcl/ | the project's measurements (run by signoff after a deck), the stimulus generator, the crossed-corner table and the plots |
| tests/ | tcltest tests of the measurements, tests/cases/ their inputs and generators, tests/faults/ the planted faults |
| signoff/ | the two configurations, the locked limits and the pending list |
| corners/ | the crossed corners, run outside CI |
| doc/ | design review, design failures, crossed corners, plots |

The stimuli in benches/*_stimulus.inc are written by `tclsh tcl/channel_stimulus.tcl PLAN` from the
timeline in tcl/channel_plan.tcl, and `make test` fails when a committed stimulus differs from it.
doc/crossed_corners.md is written by `make crossed`.

## Open items

signoff/pending lists every row not met and every part not built yet. The storage node of the drawn
array is 127.4 fF at ss_cold against 126 fF after three layout attempts. The absolute maximum on IN and
VTEST lies below VDD at ff, 85 C and VDD 1.08 V, and INBUS is neither clamped nor isolated. The
supply-order check misjudges two cases found in review and at three crossings, and the ring misses one
stop at a 1 ns clock at one crossing. The real-number model, the sequencer and its flow, the datasheet,
the model and logic faults and the 2 GS/s stretch bench are not built. The channel bench takes about 20
CPU-minutes a corner against a plan of 12 (doc/failures.md).
