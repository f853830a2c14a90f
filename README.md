# Athrix

Athrix is a 256-bit (16 words of 16 bits) soft-error-hardened SRAM hard macro on IHP SG13G2, built from
sg13_lv devices on one supply. It holds the configuration and state of an automotive safety controller,
where ECC on so small a store would cost too much area and delay. Every bit is an HRLP16T cell, which
stores its value on four nodes (Q, QB, S0, S1) so that a strike at one of them, or at S0 and S1 together,
decays back to the stored value for a strike of 20 fC with time constants of 200 ps and 50 ps. The SPEED
pin selects the fast mode (1.08 to 1.32 V, 5 ns read) or the slow mode (0.90 to 1.32 V, a larger bitline
split). Both modes run from -40 to 125 C.

```
        ADDR[3:0]  DIN[15:0]  WE  CE  SPEED  RST_N  CLK
             |         |                        |
       +-----v---------v------------------------v-----+
       |  athrix_ctrl: input registers, ACT, WR, RD   |<------------- DONE
       +---+----------+-------------+-----------+-----+                 |
         ADDR_Q     DIN_Q       ACT, WE_Q    SPEED_Q                     |
           |          |             |           |                        |
   +-------v-----+    |     +-------v-----------v-----------------------+--+
   | row_decoder |<---+-----| replica_timer + replica_column             |
   +------+------+  WLEN    +-------+-------------------+----------------+
     WLS[15:0], WLQ[15:0]        PRE_N                 SAE
   +------v-------------------------v-------------------v----------+
   | 16 x (athrix_column + precharge + write_driver + sense_amp)   |--> DOUT[15:0]
   +----------------------------------------------------------------+
```

A cycle starts on the rising edge of CLK when CE is high and times itself. The replica bitline, pulled
down by all sixteen replica cells in the fast mode and by six in the slow mode, decides when the sense
amplifiers fire and when the wordlines fall. On a read a second detector on the replica bitline also
pulls the selected wordline down directly, ahead of the decode path. A new edge may come once DONE is low again, which also covers the
recharge of a bitline that a write emptied. The benches run at a cycle of 6 ns in the fast mode and 12 ns
in the slow mode with 0.5 ns of input setup. The datasheet gives the minimum cycle of each mode and the
setup and hold of every input as measured on the extracted column and the control.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | A rising edge starts a cycle when CE is high |
| CE | input | Chip enable, sampled at the rising edge |
| WE | input | 1 writes DIN, 0 reads, sampled at the rising edge |
| ADDR[3:0] | input | Word address, sampled at the rising edge |
| DIN[15:0] | input | Write data, sampled at the rising edge of a write (CE and WE high); the DIN registers keep their value through reads |
| SPEED | input | 1 selects the fast mode, 0 the slow mode, sampled at the rising edge |
| RST_N | input | Asynchronous reset, active low. Clears the input registers, the cycle state and the output latches, so DOUT is 0 after reset |
| DOUT[15:0] | output | Read data, held until the next read |
| VDD, VSS | supply | One supply, 0.90 to 1.32 V |

## Results

The figures below come from the whole `signoff run signoff/athrix.toml` that `.ci/run` made on a clean
clone of 466bfd2 (2026-12-26), with the extracted column in every column position, unless the row names
another run. Rows marked open stand in `signoff/pending`, with their analysis in the document on rows not
met, and the rows out of reach have three recorded attempts each.

| Row | Limit | Figure | Worst at | State |
|---|---|---|---|---|
| function_typical: checkerboard as a march, both modes | 0 wrong bits | 0 in 8 runs, at DOUT and in every cell | tt | met |
| function_fast, function_slow: pattern at every corner | 0 wrong bits | 0 | every corner | met |
| taa_fast: fast-mode access, 1.08 V | 5 ns | 2.39 ns | ss_cold | met |
| taa_fast_hot: slow process, 125 C | 5 ns | 2.38 ns | ss, 125 C | met |
| taa_slow: slow-mode access, 0.90 V | 12 ns | 4.80 ns | ss_cold | met |
| taa_slow_hot: slow process, 125 C, 0.90 V | 12 ns | 3.97 ns | ss, 125 C | met |
| taa_slow_cold (stretch): 0.90 V, -40 C | 8 ns | 4.80 ns | ss_cold | met |
| split_fast: mean less 3 sigma, 20 samples | over 6 offset sigma | 211.1 mV, 9.77 sigma | ss_cold | met |
| split_slow: the same at 0.90 V | over 6 offset sigma | 211.2 mV, 9.77 sigma | ss_cold | met |
| sa_offset_sigma (stretch): 30 samples, untrimmed, sense amplifier schematic | 12 mV | 21.6 mV | tt, 1.08 V | missed |
| kickback (the design's own): high bitline within the SAE edge, fast mode, 1.08 V | 50 mV | 40.4 mV | ss_cold | met |
| snu_recovery, snu_recovery_low | 2 ns, 4 ns | 2.09 ns at ff_hot, 1.32 V, 4.24 ns at ff_hot, 0.90 V; 10 ns (window) elsewhere | every corner | open, out of reach |
| upset_flips (the design's own): 20 fC strikes after which the struck cell holds the other value, read 30 ns on | 0 | 0 at every corner and supply | | met |
| upset_flips_hot (the design's own): the same with the ss and sf transistors at 0.90 V, 125 C | 0 | 0 | | met |
| upset_flips_mismatch (the design's own): the same in 8 mismatch samples at tt, 0.90 V, 125 C | 0 | 0 in every sample | | met |
| dnu_recovery: 20 fC at S0 and S1 | 2 ns | 0.36 to 1.62 ns | ss_cold, 1.08 V | met |
| dnu_recovery_low: the same at 0.90 V | 4 ns | 1.21 to 3.55 ns | ss_cold | met |
| dnu_40fc, dnu_40fc_low (stretch) | 2 ns, 4 ns | 0.73 to 1.98 ns; 1.44 to 3.43 ns | ss_cold | met; met |
| standby: clock stopped, ff_hot | 5 uA | 12.55 uA | ff_hot | open, out of reach |
| read_energy: one fast read, tt | 4 pJ | 3.17 pJ | tt | met |
| column_function: drawn column alone | 0 wrong bits | 0 at every corner, 0.90 and 1.32 V (`signoff run signoff/athrix_column.toml`) | | met |
| model_taa: model against transistors, fast-mode access, 1.08 V | 15 % | 1.10 to 2.59 % (model 2.37 ns, macro 2.43 ns) | ss_cold | met |
| logic_bench: self-checking bench around the model | 0 failures | 0 of 441 checks | | met |
| logic_reset: unknown outputs under reset, RTL and gates | 0 | 0 | | met |
| flow_setup, flow_hold: routed control, 5% derate | 0 ns | 0.074 ns setup (slow), 0.033 ns hold (fast) | | met |
| flow_violations: detailed routing | 0 | 0 | | met |

The split figures above are the mean less 3 sigma of the 20 samples of each mode, the lower of tt and
ss_cold (217.3 and 215.7 mV at tt). The sense amplifiers are sized for at least 8 sigma of untrimmed
offset at that floor, with a 0.8 um input pair whose small gate area also bounds the kickback, which misses
the stretch row on the offset. At SAE the high bitline falls 40.4 mV within the SAE edge at ss_cold,
1.08 V, fast mode (`kickback_mv`), and 60 mV until the precharge starts again (`high_drop_mv`). The read
takes 3.17 pJ at tt, 1.2 V: sense amplifiers 1.00, replica timer and column 0.99, control 0.46, precharge
0.40 and decoder 0.32 pJ. The read bench's bitline swing is 513 mV at tt, 1.08 V, fast mode. The replica
wordline rises 16 to 55 ps after the data wordline (`wl_skew_ps` of the read bench) across the corners. After a write the bitlines are back within
0.02 mV of VDD when DONE falls (`recharge_mv` of the split bench, first cut), so the opposite-data read
that follows at the 6 ns and 12 ns cycle of the benches sees no leftover difference.

Four planted faults are caught in that run. The read access devices on the wrong bitlines (schematic and
layout) fail column_function, and the wells of P5 and P6 tapped to VDD fail LVS, both in the drawn
column's configuration. The read stop of the replica's dummy row tied to VDD slows the replica wordline,
which the model takes to match a data row, and fails model_taa. The SPEED register left out of reset fails
logic_reset.

The datasheet (doc/datasheet.rst) gives every figure at every corner and supply, the setup and hold of
each input, the minimum cycle in each mode and the recovery of every strike.

![read cycle](doc/plots/read_cycle.png)

![strikes](doc/plots/strikes.png)

![access time](doc/plots/access_supply.png)

The plots are drawn by `scripts/plot_figures.py`: the read bench at ss_cold, 1.08 V, fast mode, and the
upset bench at tt, 1.08 V, from the sign-off run named above, and access time against supply from the
characterisation run of the datasheet. The strike at the low Q leaves Q at 0.20 V after 10 ns, above its
0.108 V band, while the double strike on S0 and S1 recovers in 0.83 ns (stored 0) and 0.84 ns (stored 1).

## Drawn column

The array column is drawn in Magic and signed off alone with `signoff run signoff/athrix_column.toml`,
which passes. Its tile is 13.51 by 8.31 um (112.3 um2 a cell) in three rows of devices, each storage node
is wired within its own devices (1.24 to 1.53 fF of extracted wiring a node in the column's sign-off run
of that clean clone), every diffusion of QB and the
qb_foot well lie at least 2 um from S0 and S1, and the extracted bitlines carry 21.2 fF (BL) and 25.6 fF
(BLN) of wiring with no coupling between them.
In that run the extracted column writes and reads both values in its first and last cells with no wrong
bit at every corner at 0.90 and 1.32 V. The document on the drawn column gives the tile, the node spacing
and the run. Of its planted faults, the wells of P5 and P6 tapped to VDD fail LVS, and the read access devices on the
wrong bitlines fail column_function.

![column layout](doc/plots/column_layout.png)

## Model

`model/athrix.sv` is a real-number SystemVerilog model of the macro with the pins of the SPICE top, one
module a block. The control is the RTL that is synthesised (`rtl/athrix_ctrl.sv`), which
`athrix_control` wraps with its clock-to-output and clear delays. Each other block computes its delay or
voltage from one equation.

| Module | Block | Equation |
|---|---|---|
| `athrix_control` | input registers and cycle flag | the RTL, its outputs `T_CLK_ACT` after CLK, ACT cleared `T_DONE_ACT` after DONE |
| `athrix_timer` | replica bitline, detector, SPEED tap, SAE, WLEN, DONE | RBL reaches `V_DET` `T_RBL_ON + C_RBL (VDD - V_DET) / (K I_REPLICA)` after the replica wordline, K = 16 in the fast mode and 6 in the slow mode, then a gate delay to each output |
| `athrix_decoder` | predecoders and row drivers | a wordline rises `T_WLEN_WL` after WLEN and falls `T_STOP_WL` after the read stop; the replica row is taken to match a data row |
| `athrix_column` | 16 cells on a bitline pair | the bitline falls at `I_CELL / C_BL` from `T_WL_BL` after the wordline rises until it falls |
| `athrix_sense` | StrongARM latch | decides `T_SENSE - TAU ln(split / 1 V)` after SAE |
| `athrix_output` | SR latch and DOUT driver | DOUT follows the decision after `T_OUT_RISE` or `T_OUT_FALL`, and RST_N clears it |

The model bench (`python3 -m athrix_meas.model`, bench `model`) simulates the blocks on transistors at each
corner through the run's header and netlist, with the drawn column extracted: the control, timer and
decoder with the loads of the macro and one drawn column (`benches/model/control.sp`), the replica
bitline in both modes (`replica.sp`), the sense amplifier and output stage at four splits (`sense.sp`),
and the read currents and the detector threshold (`currents.sp`). It fits the parameters, reads a word of
ones in the model in Icarus, reads the same word on the whole macro at the first CLK edge after reset
(`benches/model/read.sp`, generated with the other whole-macro decks), and prints both access times and
`taa_error_pct`. The model's default parameters (`model/athrix_typical.sv`) are the fit at tt and 1.2 V
with the control block's write cycle, written by `make model-typical`.

The model runs in Icarus Verilog. The reset test runs in Icarus as the specification asks, so one
simulator serves the model, the logic bench and the reset test, and Icarus takes the model's real-valued
ports and delays. The image's Icarus 13 runs all three. The control instantiates the kit's clock gate,
so the RTL, the model and the gate netlist all compile the kit's Verilog cell models, whose cells clock
through the delayed signals of their timing checks. Debian's package (Icarus 12), which `.ci/run` installs
where the image has none, leaves those signals undriven, so there the reset test would count the outputs
unknown and the logic and model benches would fail. That was not run here.

## Control logic

| Check | Bench | What it does |
|---|---|---|
| logic_reset | `logic` | runs `benches/reset_tb.sv` on the RTL and on the gate netlist of `make ctrl` with the kit's Verilog cell models, every input unknown, and counts the outputs still unknown under reset |
| logic_bench | `logic` | runs `benches/logic_tb.sv` around the model at its typical parameters: every word written and read in both modes, a read right after a write, a write followed by two reads with WE_Q, DIN_Q and DOUT checked after each, CE low with the address changing, SPEED changing between cycles, reset between cycles and in the middle of a read and of a write, DOUT held between reads, and the slow mode's larger split |
| flow_setup, flow_hold, flow_violations | `flow` | runs the kit's OpenROAD flow on `athrix_ctrl` with `flow/config.mk` and `flow/athrix_ctrl.sdc` in build/flow, then times the routed netlist with its parasitics in OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate |

The SDC clocks CLK at 6 ns, the fast mode's cycle, with 0.5 ns of input setup at the pins and outputs
valid within 1 ns. DONE comes from the replica timer and clears ACT through the flip-flop's asynchronous
reset, so it gets input delays from the read bench's measured DONE edges, which time the recovery and
removal of that reset, and no false path. The transistor benches simulate the Yosys netlist of `make ctrl`
(no clock tree); the routed netlist of the flow is timed but not simulated.

## Building and checking

The sign-off command `signoff` is a tool this project needs. It is installed on the machine, and its last
line gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in `signoff/pending`, so the macro is not signed off yet.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells, synthesises the control with Yosys onto sg13g2 cells and writes it as SPICE, and draws the array column in Magic |
| `make demo` | runs the read bench at the typical corner and prints its figures |
| `make check` | runs the Python tests, then `signoff run` whole on `signoff/athrix.toml` and `signoff/athrix_column.toml` |
| `make layout-plot` | draws the lowest two tiles of the column from its GDS with KLayout |
| `make cell-study` | runs the one-cell bench at tt, ss_cold, ff_hot and ss_cold at 0.90 V |
| `make crossings` | runs the one-cell, pattern and read benches at six crossings of the ranges, outside CI (logs in build/crossings, results in the document on corner crossings); it lists a crossing with a missed row and fails at the end |
| `make logic` | runs the reset test and the self-checking bench around the model in Icarus |
| `make flow` | runs the control through the kit's OpenROAD flow in build/flow and times it at the slow and fast corners |
| `make model-typical` | fits the model at tt and 1.2 V with the control block's write cycle and writes its default parameters, `model/athrix_typical.sv` |
| `make characterise` | runs the datasheet's characterisation outside CI: access, energy and standby at every corner and supply (`characterise-corners`), setup and hold (`characterise-setup-hold`) and the minimum cycle (`characterise-cycle`), logs and tables in build/characterisation |
| `python3 scripts/plot_figures.py READ UPSET --access TABLE` | draws the datasheet's plots from a read and an upset run folder and the characterisation table (needs matplotlib) |

`make check` is the test command, and `.ci/run` runs it after installing pytest and NumPy. It prints its
wall time and, with the shell's `times`, the CPU time of every process it started, beside the plan's budget of
180 CPU-minutes. The clean-clone run of 466bfd2 named above took 2,025 s on 8 cores and 230.8 CPU-minutes,
above that budget, and that of 25b5afd, with the same figures, 2,214 s and 251.6 CPU-minutes. The earlier design took 168.9 to 177.4 CPU-minutes on another machine, and an iteration
of the whole-macro benches took 53 to 56 ms on the machine of 466bfd2 against 42 to 47 ms there (the
document on CPU time gives each bench).

`make` also solves the macro's operating point in reset once, at tt and 1.2 V, and writes the level of
every node of the periphery, as a fraction of VDD, into build/nodeset as `.ic` lines. The whole-macro
benches include it beside the `.ic` of every cell's word and start their transient from these levels
(`uic`), with no operating point of their own; at another corner the reset cycle settles the difference.
The standby bench alone solves its operating point, with these levels as `.nodeset`, so that the cells
start at their settled hold levels. The benches that only read or hold a word start with it latched
instead of writing it (read, standby, energy), and the checkerboard, which judges only wrong bits, uses a
truncation-error factor of 12 in place of 7 and a relative tolerance of 2e-3.

Every bench that instantiates `athrix_column` simulates its extracted netlist (capacitance only) in every
column position, because `signoff/athrix.toml` lists the column with its layout. The extracted column is
flat, so a cell's node is spelled `xcell0_q` under its column, and the benches and the measurement code
take that spelling from one function (`cell_node` in `athrix_meas/plans.py`). A run with `--schematic`
therefore finds no cell node in the whole-macro decks.

## Checks not made here

| Check | Reason |
|---|---|
| A script of the project's own for LU.b and the wide-line spacing | The sign-off DRC of the drawn column runs the kit's main and maximal decks, which hold both rules (LU.b, M1.e, M1.f, M2.e and the rest). The layout script designs to both as named constants and checks its own tie distance and rail spacing |
| Stability and start-up | The macro has no feedback amplifier and no self-biased block |
| Noise | No row of the specification asks for it |
| The routed control at transistor level | The transistor benches simulate the Yosys netlist of `make ctrl`, which has no clock tree; the flow's routed netlist is timed in OpenSTA but not simulated |
| The reset test, the logic bench and the model bench under Debian's Icarus 12 | The kit's flip-flop and clock-gate models, which the RTL now instantiates too, clock through the delayed signals of their timing checks, which Icarus 12 leaves undriven; the image's Icarus 13 runs all three |
| Setup and hold at eight of the ten corner and supply points | The setup and hold bench of the control with its clock gates takes about 50 CPU-minutes a run, so it was run at ss_cold, 0.90 V and ff_hot, 1.32 V only (datasheet, Timing) |
| The address faults of the checkerboard in CI | A2 stuck at 0 and A2 with A3 swapped were run once by hand at tt (design review, finding 20); eight more checkerboard runs would not fit the CPU budget |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells: `hrlp16t`, `replica_cell`, `replica_timer`, `predecoder`, `row_driver`, `precharge`, `write_driver`, `sense_amp` |
| spice | SPICE levels above the leaves: `athrix_column`, `replica_column`, `row_decoder`, the top `athrix` and its twin `athrix_split` |
| rtl | the control `athrix_ctrl` in SystemVerilog |
| model | the real-number SystemVerilog model of the macro and its typical parameters |
| flow | the configuration and constraints of the control's OpenROAD flow |
| layout | the Magic script that draws the array column `athrix_column` |
| benches | ngspice benches, run by signoff, the model bench's block decks (benches/model) and the SystemVerilog testbenches |
| athrix_meas | the measurement code that each bench runs as its post step, the benches' cycle plans, and the command benches of the model, the logic and the flow |
| scripts | synthesis, the SPICE writer of the control, the generators of the regular netlists, the whole-macro benches and the reset levels, and the plots |
| signoff | the configurations of the macro and of the drawn column, the copies of the locked limits and the pending list |
| doc | datasheet, characterisation, design review, one-cell study, drawn column, rows not met and their attempts, corner crossings, CPU time, design failures |
| tests | tests of the measurement code, the planted faults, and in tests/cases the inputs of the tests and the two address faults of the checkerboard |
| crossings | the configuration that adds the crossing corners to the macro's, for `make crossings` |

The files `spice/athrix.sp`, `spice/athrix_split.sp` (the same top with one supply a block, for the standby and
energy benches), `spice/athrix_column.sp` and `spice/row_decoder.sp` are written by
`scripts/gen_netlists.py`, and the whole-macro benches by `scripts/gen_benches.py`. Both are committed
beside their output.
