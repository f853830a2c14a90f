# Athrix

Athrix is a 256-bit (16 words of 16 bits) soft-error-hardened SRAM hard macro on IHP SG13G2, built from
sg13_lv devices on one supply. It holds the configuration and state of an automotive safety controller,
where ECC on so small a store would cost too much area and delay. Every bit is an HRLP16T cell, which
stores its value on four nodes (Q, QB, S0, S1) so that a strike at one of them, or at S0 and S1 together,
decays back to the stored value. The SPEED pin selects the fast mode (1.08 to 1.32 V, 5 ns read) or the
slow mode (0.90 to 1.32 V, twice the bitline split). Both modes run from -40 to 125 C.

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
down by four replica cells in the fast mode and two in the slow mode, decides when the sense amplifiers
fire and when the wordlines fall. A new edge may come once DONE is low again, which also covers the
recharge of a bitline that a write emptied.

## Ports

| Port | Direction | Function |
|---|---|---|
| CLK | input | A rising edge starts a cycle when CE is high |
| CE | input | Chip enable, sampled at the rising edge |
| WE | input | 1 writes DIN, 0 reads, sampled at the rising edge |
| ADDR[3:0] | input | Word address, sampled at the rising edge |
| DIN[15:0] | input | Write data, sampled at the rising edge |
| SPEED | input | 1 selects the fast mode, 0 the slow mode, sampled at the rising edge |
| RST_N | input | Asynchronous reset, active low. Clears the input registers, the cycle state and the output latches, so DOUT is 0 after reset |
| DOUT[15:0] | output | Read data, held until the next read |
| VDD, VSS | supply | One supply, 0.90 to 1.32 V |

## Results

RESULTS

## Building and checking

The sign-off command `signoff` is a tool this project needs. It is installed on the machine, and its last
line gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands
in `signoff/pending`, so the macro is not signed off yet.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf cells, synthesises the control with Yosys onto sg13g2 cells and writes it as SPICE |
| `make demo` | runs the read bench at the typical corner and prints its figures |
| `make check` | runs the Python tests, then `signoff run signoff/athrix.toml` whole |

`make check` is the test command, and `.ci/run` runs it after installing pytest and NumPy.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells | xschem leaf cells: `hrlp16t`, `replica_cell`, `replica_timer`, `predecoder`, `row_driver`, `precharge`, `write_driver`, `sense_amp` |
| spice | SPICE levels above the leaves: `athrix_column`, `replica_column`, `row_decoder` and the top `athrix` |
| rtl | the control `athrix_ctrl` in SystemVerilog |
| benches | ngspice benches, run by signoff |
| athrix_meas | the measurement code that each bench runs as its post step, and the benches' cycle plans |
| scripts | synthesis, the SPICE writer of the control, and the generators of the regular netlists and the whole-macro benches |
| signoff | the configuration, the copy of the locked limits and the pending list |
| doc | design review, one-cell study, design failures |
| tests | tests of the measurement code, and the planted fault |

The files `spice/athrix.sp`, `spice/athrix_column.sp` and `spice/row_decoder.sp` are written by
`scripts/gen_netlists.py`, and the whole-macro benches by `scripts/gen_benches.py`. Both are committed
beside their output.
