# lynwavebuffer

lynwavebuffer is a 16-cell analog waveform memory for one channel of a SiPM timing-readout chip on
IHP SG13G2. It samples its input at 1 GS/s, holds the leading edge of a photodetector pulse on 100 fF
MIM capacitors, and reads the cells back one at a time through PMOS source followers and an OTA into a
2 pF pad at 20 MS/s. A test mode puts a DC level from a tester pin on the input bus, so that every cell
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
latches and changes only while that bank is opaque. When RUN falls, the latch that would take the 1 next
takes a 0, both high strobes fall at their own edges, and POS keeps the index of the last strobe to fall.
A stop can land on either clock phase, so all 16 positions are reachable. While RUN is low no strobe is
high, and RSTB only loads a start latch that drives no cell.

A read slot lasts 50 ns. RADDR changes while REN is low, PRE holds the read bus at VPRE for 5 ns, REN
then selects the cell, the follower and the bus load settle RBUS, and the external ADC samples OUT 45 ns
into the slot. PRE is held high between reads so that RBUS and OUT wait at VPRE. A deselected follower
has its source clamped to VSS, so the charge frozen at the sampling instant does not depend on the read
history of the cell.

In test mode a tester sets VTEST, runs at least 48 clock edges after any level change, stops, reads POS
and all 16 cells, and repeats at a second level.

## Running

The project needs ngspice 45 with the OSDI models of the IHP SG13G2 PDK under `$PDK_ROOT`, Tcl 8.6,
GNU make and `signoff`, the sign-off command installed on the design machines. `.ci/run` installs Tcl
and make where they are missing.

| Command | What it does |
|---|---|
| `make channel` | The whole channel in transistors at tt: five passes sampled and read back, then the readback table (volts at OUT, one row a cell in address order). |
| `make check` | The unit tests of the project's measurements, a check that the committed stimuli match their generator, then `signoff run signoff/lynwavebuffer.toml` and the pending list. This is what CI runs. |

`make pulse` samples a SiPM-like pulse (1 ns rise from 0.70 to 0.95 V, 4 ns fall) and prints the 16
reads in sampling order, and `make plots` redraws the figures in doc/ from that run (gnuplot).

## Sign-off

`signoff` is the project's sign-off tool: the project cannot be signed off without it, and only a run
whose last line reads SIGNOFF PASS is signed off. It runs every bench of signoff/lynwavebuffer.toml at
the corners and mismatch samples of the locked limits (signoff/lynwavebuffer.limits.toml, an unchanged
copy of the locked file) and holds each figure to its row. A row that is not met, or a part of the
specification not built yet, stands in signoff/pending with its reason, and the verdict is then SIGNOFF
OPEN. No release is cut while a row stands there.

| Corner | Process | VDD (V) | VDDHV (V) | Temperature (C) | Passives |
|---|---|---|---|---|---|
| tt | tt | 1.20 | 3.30 | 27 | typical |
| ss_cold | ss | 1.08 | 3.00 | -20 | wcs |
| ff_hot | ff | 1.32 | 3.60 | 85 | bcs |
| sf_cold | sf | 1.08 | 3.60 | -20 | typical |
