# lwb_sequencer

lwb_sequencer (rtl/lwb_sequencer.sv) runs one capture and read-out of the channel for each start
pulse. It latches its settings, gates the 500 MHz clock through to CLKP and CLKN, loads the ring with
RSTB, launches and stops RUN, holds the clock while the 16 cells are read in 50 ns slots, and compares
the stop position read from POS with the one its settings should give. Every register has an
asynchronous active-low reset. The clock gate is a behavioural latch and AND gate in simulation and
the kit's sg13g2_lgcp_1 when SYNTHESIS is defined (Yosys read_slang in the flow).

## Clocks

The README gives the ports and registers. RUN is the OR of run_rise and run_fall, which overlap by
half a period, so it has no glitch. Every hop between clock edges takes at least T/2: clk rising to
clk falling (run_request), clk falling to clk_run rising (3T/4), clk_run rising to clk_run falling
(run_fall), and clk rising to clk_run falling (stop_phase_held, 3T/4). There is no path from clk_run
back into the clk domain.

## Timeline

Times are measured from c0, the clk rising edge that samples start, with S = stop_count, P =
stop_phase and s0 = (9 + S)T. A sequence lasts (409 + S)T, 866 ns at S = 24.

| Time | Event |
|---|---|
| 0 | settings latched, TEST and LEVEL take their new values, busy set, done cleared |
| T | first CLKP rising edge |
| 3T to 4T | RSTB low, after four CLKP edges |
| 4T + T/4 | RUN rises (clk_run rising edge) |
| (4 + S)T + T/4 + P T/2 | RUN falls, so N = 2S + P clock edges lie in between |
| (7.5 + S)T | last CLKP falling edge (seven edges after RUN falls with P = 0, six with P = 1), then CLKP held low and CLKN high |
| s0 | POS taken into pos_read, pos_error updated, slot 0 starts |
| s0 + 25Tk | slot k starts: REN falls and PRE rises |
| s0 + 25Tk + T | RADDR takes k |
| s0 + 25Tk + 3T | PRE falls and REN rises |
| s0 + 25Tk + 20T to + 21T | one CLKP pulse when read_clock is set |
| s0 + 25Tk + 22.5T | the ADC samples OUT (45 ns into the slot) |
| s0 + 400T | REN low, PRE high, done set, busy cleared |

A start pulse while busy is ignored. After a sequence TEST, LEVEL and RADDR keep their last values.

## Verification

benches/sequencer_tb.sv runs the sequencer against lwb_channel_model in Icarus, with clk and clk_run
from the testbench, IN and VTEST at 0.70 and 0.95 V, and VTEST set from LEVEL. It runs 66 sequences:
every edge count N from 48 to 63 (all 16 stop positions) in normal and test mode at both levels, with
read_clock on in half of them, then one sequence whose POS is altered on its way back, which must set
pos_error. In normal mode LEVEL selects the other level, and in test mode IN carries the other level,
so a read from the wrong input shows. The settings are scrambled after c0 and a start is pulsed during
every read-out. The control outputs are compared with the timeline above an eighth of a period after
every quarter period. Each cell read 45 ns into its slot must lie within 1 mV of pedestal + gain x
level - droop x hold time, from the parameters that the model holds for the mode of the capture, and
POS, pos_read and pos_expected must agree. The model reads benches/sequencer_model.txt, which spreads
pedestal, gain, droop and sampling offset over the cells (pedestals 4 mV apart, the test-mode pedestal
5 mV under the normal-mode one), so that a read from the wrong cell or with the wrong mode's parameters
fails. Each failed check of a sequence counts once in `failures`.

benches/sequencer_reset_tb.sv holds three sequencers, with their clocks running, held low and held
high. rst_n starts unknown and is driven low, and `unknown_outputs` counts the output bits that are X
or Z in reset, after release, and after a reset in the middle of a sequence.

tcl/sequencer.tcl compiles and runs both with `iverilog -g2012` and `vvp` in $SIGNOFF_DIR and prints
`checks`, `failures` and `unknown_outputs`. It exits non-zero when a source is missing, a compile or
run fails, or a count is missing or garbled (tests/sequencer.test). It is the `sequencer` command bench
of signoff/lynwavebuffer.toml, which takes the model from model/lwb_channel_model.sv.

| Figure | Limit | Result | Run |
|---|---|---|---|
| sequencer.failures (logic_bench) | at most 0 | 0 of 2178 checks | model, `signoff sim signoff/lynwavebuffer.toml sequencer --corner tt` |
| sequencer.unknown_outputs (logic_reset) | at most 0 | 0 | RTL in Icarus, same run |

The run took 7.7 s of CPU. The planted fault tests/faults/stop_phase_ignored.patch (RUN from run_rise
alone) gave `failures = 98` when the script was run on a patched copy.

## Caveats

The kit's sg13g2_lgcp_1 has no reset. Its latch loads the enable on the first low phase of clk, so
with clk held high from power-up through reset CLKP and CLKN stay unknown until clk falls. The reset
test compiled with -DSYNTHESIS, which puts the kit's Verilog model of sg13g2_lgcp_1 in place of the
behavioural gate, showed exactly these two bits unknown in the held-high sequencer (4 in its two
checks) and none elsewhere. The logic_reset row judges the behavioural gate. The channel holds its state while the
clock is static, and the clock must run for four edges before RSTB in any case.

The platform lists sg13g2_lgcp_1 among its cells not to use, which keeps the mapper from choosing it.
A plain Yosys run (read_liberty -lib, read_slang -D SYNTHESIS, synth, dfflibmap and abc with the
typical library) keeps the instance, and gives one sg13g2_lgcp_1 beside 53 flip-flops in 4 990 um2.
