# lynwavebuffer

lynwavebuffer is a 16-cell analog waveform memory for one channel of a SiPM timing-readout chip on
IHP SG13G2. It samples its input at 1 GS/s, holds the leading edge of a photodetector pulse on MIM
capacitors (97 fF nominal, 117.5 fF on the extracted storage node at tt), and reads the cells back one
at a time through PMOS source followers and an OTA into a 2 pF pad at 20 MS/s. A test mode puts a DC
level from a tester pin on the input bus, so that every cell and the stop position can be checked
without a signal source.

Sampling is fully synchronous. An 8-stage ring of static master-slave latches holds a single 1, and
both the master and the slave output of every stage strobe a cell through identical, equally loaded
drivers, the feedback stage included. A 500 MHz clock therefore gives 16 strobes a turn 1 ns apart,
with no DLL to lock and no step where the ring closes, and the sampling rate follows the clock, while
CLKP and CLKN switch together. A skew or duty error of the pair moves every other instant by the same
time, and the test sequencer's CLKN, one inverter after its CLKP, does so.

The sampling side (clock generator, ring, sample switches) uses sg13_lv devices on VDD (1.08 to
1.32 V). The read side (followers, read switches, level shifters, bus, OTA, bias) uses sg13_hv devices
on VDDHV (3.0 to 3.6 V). The stored span is 0.70 to 0.95 V.

doc/datasheet.md is the IP's reference: pins, operating conditions, characteristics at every corner,
the timing of a capture and of a read slot, the sequencer's settings, the model, the layout and the
main curves. This file covers the project: the test sequencer's ports and registers, how to run the
benches, sign-off and its results, and what is still open.

## Test sequencer

lwb_sequencer (rtl/lwb_sequencer.sv) is the tester's logic of the channel. For each start pulse it
latches its settings, passes the 500 MHz clock to CLKP and CLKN through a clock gate of its own,
loads the ring with RSTB after four clock edges, raises RUN, stops after the programmed count on the
chosen half period, holds the clock while the 16 cells are read in 50 ns slots (20 MS/s), and compares
the POS read after the stop with the one its settings give. RUN is launched from clk_run, a copy of the
clock a quarter period later, on its rising edge or, with the stop-phase bit set, on its falling edge,
so that RUN always changes a quarter period away from the edges that retime it. The clock gate is a
latch and an AND gate, which synthesis maps onto the kit's sg13g2_lgcp_1. doc/sequencer.md gives the
timeline cycle by cycle, its testbenches and the caveats of the kit's gate.

| Port | Direction | Width | Clock | Function |
|---|---|---|---|---|
| clk | input | 1 | | 500 MHz, period T = 2 ns, the channel's clock before the gate |
| clk_run | input | 1 | | clk a quarter period (T/4) later, launches RUN |
| rst_n | input | 1 | async | reset, active low |
| start | input | 1 | clk | one cycle high while idle starts a sequence |
| test_mode, level_high | input | 1 each | clk | settings: capture VTEST, and the tester's high injection level |
| stop_count | input | 8 | clk | setting: whole clock periods S from RUN rising to RUN falling, at least 1 |
| stop_phase | input | 1 | clk | setting: RUN falls T/2 later |
| read_clock | input | 1 | clk | setting: one clock period 40 ns into every read slot |
| clkp, clkn | output | 1 each | gated clk | the channel's clock, held with CLKP low during reads |
| rstb, test, level, raddr[3:0], ren, pre | output | 9 | clk | channel controls and the injection level select |
| run | output | 1 | clk_run | RUN |
| pos[3:0] | input | 4 | sampled on clk | the channel's POS |
| busy, done, pos_read[3:0], pos_error | output | 7 | clk | sequence running or ended, POS read, POS against pos_expected |
| pos_expected[3:0] | output | 4 | clk | (2S + P - 2) mod 16, P the stop-phase bit |

| Register | Bits | Clock | Reset | Content |
|---|---|---|---|---|
| state | 2 | clk rising | idle | idle, capture, read |
| edge_count | 9 | clk rising | 0 | clock periods since the start during capture |
| slot_cycle, address | 5, 5 | clk rising | 0 | period within the read slot, slot number |
| stop_count_held, stop_phase_held, read_clock_held | 8, 1, 1 | clk rising | 0 | settings, taken at the start |
| run_end_edge, gate_close_edge, first_slot_edge | 9, 9, 9 | clk rising | 0 | periods at which RUN's window ends, the gate closes and the reads start: 3, 7 and 9 plus the stop count, summed at the start so that the compares fit one period at the slow corner |
| test, level, rstb, raddr, ren, pre | 1, 1, 1, 4, 1, 1 | clk rising | 0, 0, 1, 0, 0, 1 | channel controls |
| busy, done, pos_read, pos_error | 1, 1, 4, 1 | clk rising | 0 | status |
| gate_enable | 1 | clk rising | 0 | enable of the clock gate |
| run_window, run_request | 1, 1 | clk rising, clk falling | 0 | RUN one period ahead of its launch |
| run_rise, run_fall | 1, 1 | clk_run rising, clk_run falling | 0 | RUN is their OR |
| gate latch | 1 | open while clk is low | 0 (none in the kit cell) | the enable seen by the AND gate |

## Running

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus
Verilog 13 (iverilog, vvp and ngspice's ivlng library for d_cosim), Magic and KLayout with the kit's
set-up, OpenROAD-flow-scripts with the ihp-sg13g2 platform under `$FLOW_HOME`, Tcl 8.6, GNU make, GNU
time and `signoff`, the sign-off command installed on the design machines. `.ci/run` installs Tcl, make
and time where they are missing.

| Command | What it does |
|---|---|
| `make channel` | The whole channel in transistors at tt, on the extracted array, run by the test sequencer through d_cosim: five passes sampled and read back, then the readback table (volts at OUT, one row a cell in address order). |
| `make check` | The unit tests of the project's measurements, a check that the committed stimuli and test cases match their generators, the array's GDS and the sequencer's d_cosim images, then `signoff run` on signoff/lwb_array.toml and on signoff/lynwavebuffer.toml, and the pending list. This is what CI runs. |

`make layout` draws the array into build/layout/lwb_array.gds, and `make layout-plot` redraws
doc/lwb_array.png from it (Magic, and pnmtopng from Debian's netpbm). `make pulse` samples a SiPM-like
pulse (1 ns rise from 0.70 to 0.95 V, 4 ns fall) and prints the 16 reads in sampling order. `make
channel_2g` runs the channel at 2 GS/s at tt, with its controls as PWL sources, and prints its
readback table. `make flow` takes the sequencer through the stock flow into build/flow. `make plots`
runs the inl, bandwidth and noise benches at tt and the droop bench at ff_hot and tt, each into its
own build/plots_BENCH folder, draws doc/inl_residual.png, doc/bandwidth.png, doc/noise_spectrum.png
and doc/droop.png from them (tcl/curves.tcl), and redraws the pulse figures from the last `make pulse`
run, which must exist. It takes about 2 CPU-minutes and needs gnuplot (Debian's gnuplot-nox). `make
model-sweep` runs the model bench at tt and then the model's long records (see Model). `make crossed`
runs every block's shortest bench at the crossings of corners/crossed.toml and writes
doc/crossed_corners.md.

The channel, pulse and power benches take RSTB, RUN, TEST, RADDR, REN, PRE and the gated CLKP and CLKN
from the test sequencer, which runs in Icarus under ngspice's d_cosim (benches/channel_driver.sv, one
input vector for POS and one output vector). The 500 MHz clock and its quarter-period copy stay inside
the Verilog, where their events add no time points. The outputs leave through dac_bridges with 50 ps
edges (clock, RSTB, RUN, TEST) and 300 ps edges (read controls, which pass through kit buffers), one
ns after the sequencer's event (d_cosim's delay), and the clock reaches the channel through 50 ohm.
tcl/channel_stimulus.tcl writes each plan's passes for the driver (benches/PLAN_program.svh) beside
the IN and VTEST sources, and `make stimulus` compiles the driver with the sequencer into
build/cosim/PLAN.vvp. Two details of d_cosim shape the decks. It cannot take back a time step that has
passed one of the sequencer's events by more than its delay (Icarus reports a time reversal), so a PWL
source on its own resistor puts a time mark 10 ps before each output that follows a quiet stretch.
And XSPICE cuts ngspice's trtol from 7 to 1 in a deck with A devices, which doubled the steps of a
capture. The bridges carry logic only, so the decks set xtrtol back to 7.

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
| run_margin | channel.run_margin_ps, RUN at the retiming latches from the nearest retiming edge, sequencer launch | at least 200 ps | every corner |

The sequencer's bench and flow are command benches with no corner of their own (rows logic_bench,
logic_reset and flow_* at tt). The model bench runs at every corner.

Four planted faults are [[fault]] entries, each applied by signoff to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| fault_circuit | tests/faults/ota_short_nulling_resistor.patch: the OTA's nulling resistor 1 um long instead of 8 um | stability row |
| fault_circuit_model | tests/faults/mux_gate_drive_on_vdd.patch: the pull-up of the input mux's signal-gate driver on VDD instead of VDDHV, so normal mode loses its input and test mode keeps it | bandwidth row at every corner (seconds); the model row moves from 1.0 to 2.0 mV to 11 to 95 mV |
| layout (lwb_array.toml) | tests/faults/follower_well_on_vddhv.patch: every follower's n-well strapped to VDDHV in the layout | LVS |
| fault_logic | tests/faults/stop_phase_ignored.patch: the sequencer launches RUN from run_rise alone, so only even stop counts are reached | logic_bench row (98 failures) |

The model fault names the bandwidth row because the model row would cost about 24 CPU-minutes over
its four corners. Under it the bandwidth bench finds the path's level at 1 MHz down to 0.008 to 0.07
at three corners, where a corner taken under that level would still read 964 and 2 502 MHz at ss_cold
and sf_cold, so the bench gives no bandwidth to a path that has lost a tenth of its level (0 MHz at tt,
ss_cold and sf_cold, 55 MHz at ff_hot, the fault run of the final CI run, 98 failures for fault_logic
in the same run). The model row's figures under the fault
come from `signoff sim` of the model bench on a patched copy (tt, ss_cold, ff_hot, sf_cold).

## Model

model/lwb_channel_model.sv is a real-number model of the channel for a chip's simulations. Its ports
are the channel's pins, with IN, VTEST and OUT as reals. The ring, RUN's retiming, the stop and POS
follow the transistors cycle by cycle. Each cell holds pedestal + gain x v(t_sample) - droop x t_hold,
with the pedestal and gain of the mode in which it sampled (IN through the signal gate or VTEST through
the test gate), where t_sample is its strobe's falling edge plus its own offset, and OUT goes to the precharge level
while PRE is high and settles toward the addressed cell through the read path's time constant while
REN is high. The parameters are read from the file named by `+lwb_params=PATH`; without it the model
uses nominal tt values typed into it.

The model bench (tcl/model_bench.tcl, a command bench over every leaf block) runs eight decks at the
corner through the netlists that signoff supplies. Six capture decks strobe the input mux and the array
with lwb_clkgen and lwb_ring on the channel's timeline (plan model_capture in tcl/channel_plan.tcl):
CLKP and CLKN through 50 ohm, RSTB, RUN and TEST through kit buffers, 21 edges of RUN, so that the last
16 strobes write every cell once, and IN and VTEST from 50 ohm at their levels from the start. They
capture 0.70, 0.825 and 0.95 V through the test gate (VTEST, TEST high) and through the signal gate
(IN). The storage nodes after the stop give each cell a sampling line in each mode; strobes 2 to 17 of
the first normal-mode capture give each cell's sampling offset, and a 500 ns hold after the last
capture its droop. One read deck of the normal-mode levels, cell k holding the level k mod 3, gives the
read line common to both modes, so every cell gets a pedestal and a gain for normal mode and for test
mode. The bench writes the parameter file into its run folder (it is not committed, because the
parameters come from the same run that judges them). Its reference is the whole transistor channel,
as the channel benches simulate it (cells/lwb_channel.spice in benches/channel_fixture.inc), driven by
benches/model_stimulus.inc (plan model): one normal-mode capture of 34 edges from a 500 MHz clock with
IN from 50 ohm in flat stretches at 0.70, 0.825 and 0.95 V over the last two turns, then every cell
read in the channel's 50 ns slot with 2 pF on OUT. The model runs in Icarus at the same three levels,
and error_mv is the worst difference over the cells whose input held its level from 2.0 ns before
their last strobe fall until 1.1 ns after it (cells 3 and 4 at 0.70 V, 8 to 10 at 0.825 V and 14, 15
and 0 at 0.95 V at every corner). The bench fails when fewer than two cells of a level are settled, or
when the reference's ring or read slots run wrong. The other figures it prints (error_level_v,
error_cell, settled_cells, reference_pos, the pedestal and gain ranges of each mode, read_gain, the
offsets, droop, precharge and settle_ns) are ungated. `make model-sweep` runs the model bench at tt
and then the records too long for CI through the model: 101 levels over the span and 1 000 SiPM-like
pulses at random phases and stop positions (doc/model_sweep.md, with its plots).


## Results

The figures below come from the final run of `.ci/run` in a fresh clone on this machine (8 cores),
which ran `signoff run` on both configurations: SIGNOFF OPEN on lwb_array (the storage row) and
SIGNOFF PASS on lynwavebuffer, with every row of the specification run and met there. Every bench that
holds the array simulates its extracted netlist (Magic, capacitance only) with the other blocks as
schematics, so bandwidth, droop and every row below on the array are extracted figures, although
signoff's table calls them "met on the schematic". The schematic columns of bandwidth and droop are
`signoff sim --schematic` runs of the same benches on an earlier commit of the same circuits, without
wire loads. The model row compares the model with a capture and read-out of the whole transistor
channel on the extracted array; the logic and flow rows come from Icarus and from the routed sequencer.

| Row | Limit | tt | ss_cold | ff_hot | sf_cold | Status |
|---|---|---|---|---|---|---|
| function_typical, cells read back in both modes | at least 16 | 16 | | | | met |
| function, cells read back at every corner | at least 16 | 16 | 16 | 16 | 16 | met |
| mismatch_pointer, 30 samples | at least 16 | | 16 in all 30 | | | met |
| mismatch_read, 30 samples | at least 16 | | 16 in all 30 | | | met |
| bandwidth, 50 ohm to the far cell at 0.70 V (MHz), extracted | at least 400 | 891 | 554 | 1351 | 1084 | met |
| bandwidth, schematic (MHz) | | 922 | 571 | 1407 | 1121 | |
| inl, 7 levels after gain and offset fit (mV) | at most 2.5 | 1.72 | 1.25 | 2.22 | 2.20 | met |
| noise, kT/C plus .noise estimate (mV rms) | at most 0.8 | 0.48 | 0.42 | 0.56 | 0.44 | met |
| droop over 500 ns (mV), extracted | at most 5 | 0.086 | 0.020 | 0.262 | 0.122 | met |
| droop, schematic (mV) | | 0.104 | 0.023 | 0.360 | 0.147 | |
| power while sampling, both supplies (mW) | at most 3.5 | 1.84 | | | | met |
| stability, worst phase margin over three read levels (deg) | at least 60 | 74.7 | 75.7 | 72.8 | 74.7 | met |
| startup, bias settled after 90% of VDDHV (us) | at most 2 | 0.65 | 0.83 | 0.49 | 0.64 | met |
| model, model against the whole transistor channel (mV) | at most 3 | 1.19 | 1.03 | 1.99 | 1.32 | met |
| logic_bench, sequencer failures around the model | at most 0 | 0 of 2 178 checks | | | | met |
| logic_reset, sequencer outputs unknown after reset | at most 0 | 0 | | | | met |
| flow_routed, route violations | at most 0 | 0 | | | | met |
| flow_slack_slow, worst slack at the slow corner, 5% derate (ns) | at least 0 | +0.044 | | | | met |
| flow_slack_fast, worst slack at the fast corner, 5% derate (ns) | at least 0 | +0.163 | | | | met |
| rate_2gsps (stretch), whole channel at 2 GS/s | at least 16 | 16 | | | | met |
| clock_1ns, ring from a 1 ns clock (ring cleared at power-up, see Capture in doc/datasheet.md) | at least 16 | 16 | 16 | 16 | 16 | met |
| run_margin, RUN from the retiming edges (ps) | at least 200 | 469 | 446 | 478 | 464 | met |
| supply_order, three supply orders | at least 3 | 3 | 3 | | 3 | met |
| supply_current, VDDHV over quiescent, worst 50 ns | at most 1.5 | 1.25 | 1.21 | | 1.42 | met |
| input_range, absolute maximum on IN and VTEST at VDD 1.08 V (V) | at least 0.95 | | | 0.998 | | met |
| storage, node capacitance of every cell (fF), lwb_array | at most 126 | 117.5 | 127.4 | 107.8 | 117.6 | pending |

The array passes DRC with zero errors and matches its schematic in LVS (7 600 um2), and all four
planted faults are caught. The channel's read gain from IN to OUT is 0.985 to 0.993 at tt and 0.961 to
1.024 over the corners, against a window of 0.80 to 1.05, and its ramp pass rises 14.2 to 17.3 mV a
cell against 15.6 +- 5 mV. POS reads 3, 6, 14, 15 and 9 in the five passes at every corner, as the
sequencer expects. OUT settles to 1 mV 22 to 24 ns after REN rises, and the held reads take 0.83 to
0.89 time points a ns, against 2.9 to 3.0 in the readout bench, whose maximum step is 2.5 ns. Power
splits into 0.55 mW from VDD and 1.29 mW from VDDHV at tt. The 2 GS/s bench reads its 16 cells with
gains of 0.981 to 0.992 and ramp steps of 13.7 to 18.1 mV, RUN 220 ps from the retiming edges at a
1 ns clock. Under mismatch at ss_cold the sampling instants stay 974 to 1022 ps apart, the follower
offsets spread over 13 to 27 mV within one sample, and every read lies within 14.8 mV of the line
through its level's median. The loop gain crosses unity at 63 to 106 MHz. The noise figure is an
estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient.
The droop figures are small but real (they hold at reltol 1e-6), so the bench lists droop_mv under
`as_printed` to keep signoff from reading it as a unit slip. The droop bench strobes two cells from
kit buffers, which hold a sample nearer IN than the ring's strobes do. A sample captured by the ring is
held higher, nearer VDD, and droops more than these figures at ff_hot and at VDD 1.08 V. The
supply_current figure is the worst 50 ns mean, because every precharge and select edge of a normal read
already draws 1.9 times the quiescent current for a few ns. The instantaneous peak on the way up is
2.5 times at tt and 3.3 times at sf_cold.

doc/crossed_corners.md gives every block's shortest bench at 13 crossings of the ranges (extracted
array, a `make crossed` run of the same circuits before the sequencer drove the channel). Every row
holds there: the ring stops from a 1 ns clock and the 500 MHz pointer reads 16, the supply-order row reads 3 of 3 and the
readout 16 at every crossing. The lowest bandwidth there is 448 MHz (ss, -20 C, high supplies), the
largest droop 1.73 mV (ff, 85 C, VDD 1.08 V) and the lowest phase margin 70.9 deg. That droop too
comes from the droop bench's two cells strobed from kit buffers; a sample captured by the ring is held
higher, nearer VDD, and droops more at VDD 1.08 V.

doc/datasheet.md shows the main curves: the pulse readback, the read slots, the INL residual, the
bandwidth, the noise spectrum, the droop and the model's records.

## Benches

Each bench is a plain ngspice deck in benches/, whose transients give their maximum step and print
`steps = N`, except the model, sequencer and flow benches, which are commands. Steps and CPU are from
the CI run after the model bench took its reference from the whole channel (8 cores). ngspice prints wall time only, and the CI machine ran nothing else, so the
CPU of each ngspice run is taken as its analysis time. The model bench was timed with `/usr/bin/time`
around `signoff sim` on the same machine, and the sequencer and flow benches in an earlier session. The CPU
figures are therefore estimates, and they add up to 109 of the 112 CPU-minutes that .ci/run printed.

| Bench | Holds | Prints | Runs | Steps a run | CPU a run | CPU in all |
|---|---|---|---|---|---|---|
| channel | lwb_channel and the sequencer (d_cosim) | cells_ok over five passes, POS of each, run margin, held-read steps a ns, read settling, gains, ramp steps | 4 | 10 386 to 11 035 | 9.0 to 9.4 min | 36.8 min |
| model | every leaf and the whole channel, command | error_mv against the whole channel, pedestal and gain of each mode, offsets, droop, settling | 4 | 10 526 to 10 775 in eight decks | 5.7 to 6.1 min | 23.5 min |
| readout | array, decoder, readbus, ota, bias | cells_ok, residuals, offsets | 30 | 2 348 to 2 408 | 0.7 min | 20.0 min |
| pointer | clkgen, ring, array | strobes_ok, spacing, gap, duty error, stop figures | 30 | 863 to 875 | 0.5 min | 13.9 min |
| inl | inmux, array, read side | inl_pp_mv | 4 | 3 441 to 3 577 | 0.9 min | 3.5 min |
| channel_2g | lwb_channel, PWL controls | cells_ok over two levels and a ramp at 2 GS/s | 1 | 5 297 | 2.9 min | 2.9 min |
| flow | sequencer, command | route_violations, slack_slow_ns, slack_fast_ns | 1 | | 2.5 min | 2.5 min |
| pointer_1ns | clkgen, ring, array | strobes_ok and run_margin_ps at a 1 ns clock | 4 | 1 561 to 1 802 | 0.6 min | 2.3 min |
| power | lwb_channel and the sequencer (d_cosim) | sampling_mw over two turns after the first | 1 | 1 496 | 0.8 min | 0.8 min |
| ota_loop | array, decoder, bias, readbus, ota | phase margin at three read levels | 4 | | 0.2 min | 0.7 min |
| startup | bias, readbus, ota, decoder | settle_us (0.2 and 100 us ramps) | 4 | 1 175 to 2 266 | 0.2 min | 0.7 min |
| noise | array, read side | input_noise_mv (.noise) | 4 | | 0.1 min | 0.5 min |
| supply_order | inmux, array, decoder, readbus, ota, bias | orders_ok, ihv_ratio (three orders) | 3 | 680 to 859 an order | 0.1 min | 0.4 min |
| droop | inmux, array | droop_mv | 4 | 711 to 717 | 2 s | 0.1 min |
| sequencer | sequencer and model, command | failures, unknown_outputs | 1 | | 8 s | 0.1 min |
| overrange | inmux, array | abs_max_v, droop_top_mv (ten levels) | 1 | 444 to 473 a level | 1 s | 0.0 min |
| bandwidth | inmux, array | f3db_mhz (.ac), lf_gain | 4 | | 0.1 s | 0.0 min |
| storage (lwb_array) | array | storage_max_ff (.ac) | 4 | | 1 s | 0.0 min |
| pulse (`make pulse`, not in CI) | lwb_channel and the sequencer (d_cosim) | the 16 reads of a pulse, for the plots | 1 | 3 450 | 3.1 min, earlier session | |

The three planted faults of signoff/lynwavebuffer.toml took 39 s of wall time (bandwidth and
stability at four corners, the sequencer bench once), and DRC, LVS, extraction and the layout fault of
lwb_array.toml about 20 s. The run of .ci/run in a fresh clone that these figures come from printed
6 663 s of user and 38 s of system CPU, 112 CPU-minutes, in 17 minutes of wall time, and ended in
SIGNOFF OPEN on lwb_array and SIGNOFF PASS on lynwavebuffer. In that run each step took 1.45 to 1.8
times less CPU than in the three CI runs before the model bench took its reference from the whole
channel (the channel bench 9.0 to 9.4 CPU-minutes a corner, where those runs took 12.5 to 13.5 on the
same steps). Those runs printed 142, 148 and 152 CPU-minutes with a model bench of 9.5, and the model
bench now takes about 17 CPU-minutes more at this run's CPU a step, so at their CPU a step the whole
run would cross the 150 CPU-minutes that keep CI inside its time on a 2-core machine (ci_cpu in
signoff/pending), and the channel bench is over the 12 CPU-minutes a corner that it should stay within
(channel_cpu in signoff/pending). Run alone in an earlier session the channel bench took 13.6
CPU-minutes at tt (10 631 steps), and the last bench with PWL controls (11 492 steps) 13.0: the
sequencer's bench takes 7% fewer steps, but each costs about 12% more CPU under d_cosim.

The last run of .ci/run, in a fresh clone after the documents-only change that followed, took the same
steps (the channel bench 10 386 to 11 035, the model bench 10 526 to 10 775 in eight decks) but printed
10 984 s of user and 59 s of system CPU, 184 CPU-minutes, in 30 minutes of wall time, and ended in
SIGNOFF OPEN on lwb_array and SIGNOFF PASS on lynwavebuffer. Its ngspice analysis times add up to 149.0
minutes: channel 61.6 (15.0 to 16.0 a corner), readout 33.9, pointer 26.2, inl 7.9, channel_2g 6.3,
pointer_1ns 5.6, the rest 7.5; the model bench, whose decks print no analysis time, takes about 31 of
what is left. Each step thus cost about 1.65 times the CPU of the run in the table, and the whole run is
over its 150 CPU-minutes (ci_cpu) and the channel bench over its 12 a corner (channel_cpu).

The channel bench runs five passes: two normal-mode DC passes (0.70 and 0.95 V, stops after 21 and 24
edges), two test-mode passes (48 and 49 edges, each following the other level) and a normal-mode 250 mV
ramp over 16 ns (27 edges). After every stop the input steps by 250 mV before the first read. The
sequencer's gate passes the clock for four edges before RSTB and six or seven after RUN falls, and
holds CLKP low through the reads, except in the normal_high pass, whose read_clock setting lets one
clock period through 40 ns into every read slot, so that each read settles after two clock edges.
Keeping the 500 MHz clock running through one pass of reads would add about 33 000 steps a corner.
The check also prints run_margin_ps (the nearest PH1 or PH2 closing edge to either edge of RUN at the
retiming latches, over all five passes), held_read_steps_per_ns (the bench's time points a ns over the
reads of the four passes whose clock is held) and read_settle_ns (the longest time from REN rising
until OUT stays within 1 mV of its end-of-slot value), and it voids the run when REN does not rise
within 0.5 ns of the plan's time in every slot, because the reads are taken from the plan.

The channel and pulse benches change their tolerances with the phase of the run. A control block at
the end of the generated stimulus sets damped trapezoidal steps at reltol 1e-3 and chgtol 1e-13
(xmu 0.4), stops the transient 16 ns before each RUN falls, runs plain trapezoidal steps at reltol
2e-4 through the last turn of writes and the stop, and loosens again 4 ns after RUN falls, before the
input step and the reads. Every final write of a cell is thus taken at the tight setting, and the
loose steps, which would put a cell written under them up to 3 mV off, only carry the bench between
stops. ngspice reports each stop as "simulation interrupted" before it resumes. The readout bench runs
gear at reltol 1e-3, because trapezoidal steps, even damped, stopped on timestep errors at INBUS
behind its 50 ohm source. The pointer deck runs trapezoidal steps at reltol 2e-4 with chgtol 1e-13,
and the power bench gear at reltol 1e-3 with chgtol 1e-13, all with KLU, where signoff's default is
gear at 1e-4. Each choice was compared with the tighter setting on the same netlist: the channel's
reads within 0.7 mV of a run at reltol 5e-5 (with PWL controls and xmu 0.3; with the sequencer at
ss_cold the xmu 0.4 set reads within 0.4 mV of a loose set at chgtol 1e-14 and xmu 0.3), the pointer within 4 ps of spacing and gap, the readout
within 0.1 mV, the power figure within 0.25%, and the inl bench's 2.5 ns maximum step within 0.01 mV.

## Files

| Folder | Content |
|---|---|
| cells/ | one SPICE subcircuit a block, lwb_channel.spice connects them |
| layout/ | the array's Magic script and the script of its plot |
| rtl/ | the test sequencer |
| model/ | the channel's real-number model and its testbench |
| flow/ | the sequencer's flow script, SDC and configuration for OpenROAD-flow-scripts |
| benches/ | the ngspice decks, channel_rig.inc (supplies and the sequencer under d_cosim), channel_fixture.inc and pointer_rig.inc (sources and loads), the d_cosim driver, the sequencer's testbenches, and the generated stimuli and programs |
| tcl/ | the project's measurements (run by signoff after a deck), the stimulus generator, the model bench and sweep, the sequencer's runner, the crossed-corner table and the plots |
| tests/ | tcltest tests of the measurements, tests/cases/ their inputs and generators, tests/faults/ the planted faults |
| signoff/ | the two configurations, the locked limits and the pending list |
| corners/ | the crossed corners, run outside CI |
| doc/ | datasheet, sequencer reference, design review, design failures, crossed corners, model sweep, plots |

The stimuli in benches/*_stimulus.inc and the programs in benches/*_program.svh are written by `tclsh
tcl/channel_stimulus.tcl PLAN` from the timeline in tcl/channel_plan.tcl, and `make test` fails when a
committed one differs from it. doc/crossed_corners.md is written by `make crossed` and
doc/model_sweep.md by `make model-sweep`.

## Open items

signoff/pending lists every row not met and every part not built yet. The storage node of the drawn
array is 127.4 fF at ss_cold against 126 fF after three layout attempts. The absolute maximum on IN and
VTEST lies below VDD at ff, 85 C and VDD 1.08 V, and INBUS is neither clamped nor isolated. The
supply-order check misjudges two ramps found in review and left out of its row (100 us at ff_hot and
0.2 us at sf_cold). The cause of the channel bench's collapsing time steps under d_cosim with the
damped loose set of xmu 0.3 was not found (doc/failures.md); the bench runs at xmu 0.4. The kit's
clock-gate cell has no reset, so in the synthesized sequencer CLKP and CLKN stay unknown after reset
until clk first goes low (doc/sequencer.md); the reset row judges the RTL.
