current_design athrix_ctrl

# Only the fast mode's 6 ns cycle (SPEED = 1) is constrained, at the kit's 1.08 V and 1.32 V views that
# span its supply. The slow mode's 12 ns cycle at 0.90 V has no Liberty view, and it binds less because
# its register paths get twice the time and its DONE edges sit farther from the CLK edges (see DONE
# below). Every delay counts from the CLK port (the macro's CLK pin), where the benches drive CLK and the
# other inputs together. No reference pin is used because the clock tree's latency is the block's own.
set clk_period 6.0
create_clock -name CLK -period $clk_period [get_ports CLK]

# kit fanout limit
set_max_fanout 8 [current_design]

# 5% derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs driven as in the benches
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]

# synchronous inputs (0.5 ns setup, 0 ns hold)
set sync_inputs [get_ports {CE WE SPEED ADDR[*] DIN[*]}]
set_input_delay -clock CLK -max [expr {$clk_period - 0.5}] $sync_inputs
set_input_delay -clock CLK -min 0.0 $sync_inputs

# RST_N is asynchronous. Its fall clears every register whatever CLK does and has no check, because
# OpenSTA does not time clear arcs and the assertion needs none. Its rise releases the 23 registers and
# is timed by their recovery and removal checks in the data inputs' window (0.5 ns before a CLK edge, and
# no earlier than the edge before) at the kit's views, which cover the fast mode's supplies. At 0.90 V the
# datasheet asks for an earlier release. The benches release it 1.5 ns before the first edge.
set_input_delay -clock CLK -max [expr {$clk_period - 0.5}] [get_ports RST_N]
set_input_delay -clock CLK -min 0.0 [get_ports RST_N]

# DONE comes from the replica timer, a delay line that ACT starts, and only clears ACT through the flop's
# asynchronous reset (act_reset_n = RST_N & ~DONE). Its fall is therefore timed as a reset release, by
# recovery before the next CLK edge and removal after the edge that started the cycle. Its rise asserts
# the reset, which no check judges. The delays are the fast mode's extremes widened by 0.05 ns, from the
# read bench's 50 % crossings of v(xdut.done) after v(clk) in the three cycles that raise DONE (signoff
# sim signoff/athrix.toml read --corner ss_cold,ff_hot, and --corner ff_hot --at vdd=1.32 --at speed=1):
#   mode  corner   supply  temperature  rise (ns)       fall (ns)
#   fast  ss_cold  1.08 V  -40 C        2.215 to 2.268  4.203 to 4.382
#   fast  ss_cold  1.08 V  125 C        2.203 to 2.261  4.242 to 4.442
#   fast  ff_hot   1.08 V  125 C        1.368 to 1.403  2.623 to 2.816
#   fast  ff_hot   1.32 V  125 C        0.991 to 1.017  1.933 to 2.050
#   slow  ss_cold  0.90 V  -40 C        4.366 to 4.441  8.083 to 8.363
#   slow  ss_cold  0.90 V  125 C        3.640 to 3.749  6.866 to 7.176
#   slow  ff_hot   0.90 V  125 C        2.007 to 2.050  3.765 to 4.058
# The fast mode binds, with its latest fall 1.56 ns before the next edge and its earliest 1.93 ns after
# the edge before (3.64 ns and 3.77 ns in the slow mode). The bench's control has no clock tree. The
# routed tree delays ACT, and so DONE, as much as the ACT flop's next edge, which keeps the recovery
# margin to first order.
set_input_delay -clock CLK -rise -max 2.32 [get_ports DONE]
set_input_delay -clock CLK -rise -min 0.94 [get_ports DONE]
set_input_delay -clock CLK -fall -max 4.50 [get_ports DONE]
set_input_delay -clock CLK -fall -min 1.88 [get_ports DONE]

# Every output must be valid 1 ns after the CLK edge and may change right after it, because the analog
# periphery starts from the outputs at once. ADDR_Q, WE_Q and SPEED_Q must pass the predecoder, the row
# driver's NAND and the replica tap before WLEN opens them, and at ss_cold and 1.08 V the read bench has
# the addressed wordline at 50 % 1.33 to 1.36 ns after the edge (the replica wordline 1.37 to 1.43 ns).
set_output_delay -clock CLK -max [expr {$clk_period - 1.0}] [all_outputs]
set_output_delay -clock CLK -min 0.0 [all_outputs]

# Each load is the periphery's gate width at 1.55 fF per um (the kit's sg13g2_inv_1 input, 2.87 fF for
# 1.86 um) and its wire at 0.2 fF per um, from spice/athrix.sp and build/cells/*.spice. WR runs across
# the 16 columns of 19.89 um, a DIN_Q wire up to the same length to its column and WE_Q along the
# decoder.
#   port     gates                                                              gate    wire    load
#   WR       16 write drivers (two 3 um NMOS each), the timer's 3 um NMOS       99 um   320 um  0.22 pF
#   WE_Q     16 row drivers (2 um each), the timer's inverter (6 um P, 1 um N)  41 um   100 um  0.085 pF
#   DIN_Q    a write driver's inverter and 3 um NMOS                            4.5 um  320 um  0.07 pF
#   ACT      the timer's sg13g2_buf_8, nand2_1 and and2_1                       14 fF   50 um   0.025 pF
#   SPEED_Q  the timer's 8 um tap NMOS                                          8 um    50 um   0.022 pF
#   ADDR_Q   a predecoder's inverter and two NAND inputs                        5.5 um  50 um   0.019 pF
#   RD       none in the macro, the pin only                                    0       50 um   0.01 pF
set_load 0.22 [get_ports WR]
set_load 0.085 [get_ports WE_Q]
set_load 0.07 [get_ports {DIN_Q[*]}]
set_load 0.025 [get_ports ACT]
set_load 0.022 [get_ports SPEED_Q]
set_load 0.019 [get_ports {ADDR_Q[*]}]
set_load 0.01 [get_ports RD]
