# Control logic

The channel's control logic is a static decode of three pins. The two gain bits become
the thermometer enables of the gain array, and the range bit becomes `narrow`, which
closes the range switches of the four capacitor banks. There is no clock, register or
state, and every output follows its inputs. The RTL is `rtl/ctrl.sv`, and the channel
simulates the same logic as a hand-written netlist of sky130_fd_sc_hd cells,
`spice/ctrl.spice`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| gain[1:0] | input | gain code, 0 to 3 for 0 to 18 dB in 6 dB steps |
| range | input | 1 for the wide range (2.8 MHz), 0 for the narrow one (700 kHz) |
| en[3:1] | output | enables of the gain array's slice groups |
| en_b[3:1] | output | complements of en[3:1], for the transmission gates |
| narrow | output | gate drive of the capacitor banks' range switches, high in the narrow range |

The pins are driven through 1 kohm with 1 ns edges. Slice 0 of the gain array is always
on, en1 adds one slice, en2 two and en3 four. The z output then carries 1, 2, 4 or 8
unit currents.

| gain | Units on | en3 en2 en1 | en_b3 en_b2 en_b1 |
|---|---|---|---|
| 0 | 1 | 0 0 0 | 1 1 1 |
| 1 | 2 | 0 0 1 | 1 1 0 |
| 2 | 4 | 0 1 1 | 1 0 0 |
| 3 | 8 | 1 1 1 | 0 0 0 |

## Testbench and power-up test

`make logic` runs both benches in Icarus (`iverilog -g2012`) and prints their figures. It
is the sign-off's `logic` bench, and `signoff sim signoff/ikabb.toml logic` runs it there.

The testbench (`tb/ctrl_tb.sv`) applies every gain and range code. Its reference does not
decode the bits. It holds the number of units for each code and hands them out to the
slice groups, lowest group first. A group is expected on when the units it brings are
still needed. Every en bit, every en_b bit (against the reference and against its own
en) and `narrow` (high for range 0) is checked. An X or Z output counts as a failure
whatever level is expected. The bench prints `failures = N`.

The power-up test (`tb/ctrl_reset_tb.sv`) starts each of the eight codes from unknown
inputs, since for a decode without state power-up is only the time before the pins are
driven. It then drives the code and counts every output bit that is still X or Z, and
prints `unknown_outputs = N`. Note that Icarus 13 reads `$isunknown` of a variable
bit-select or of a concatenation as 1, so both benches test each bit by case equality.

Both benches run on two views, and the figures that the rows judge are their sums:

| View | Source | How it is simulated |
|---|---|---|
| rtl | `rtl/ctrl.sv` | directly |
| spice | `spice/ctrl.spice` | `tb/spice_netlist.py` writes it as Verilog with the kit's pin order, simulated with the kit's functional cell models and their supply pins |

The supply pins stay connected in the spice view, and a cell whose rails are swapped
drives X and fails. A scratch copy of the deck with one cell on a wrong input was also
tried, and gave 8 failures.

## Flow

`make flow` runs the stock OpenROAD flow (ORFS, platform sky130hd) on `rtl/ctrl.sv` with
`flow/ctrl/config.mk` and `flow/ctrl/constraint.sdc`, in `build/flow`, which it empties
first. Yosys reads the RTL with its built-in `read_slang`. The flow repairs timing at the
slow and fast corners together, with a hold margin of 0.1 ns, on a 60 um x 60 um die,
the smallest that still holds one met4 and one met5 supply stripe. The stock port buffer
came out as a clock delay buffer (clkdlybuf4s15_1). The ports are given buf_2 instead.

After the flow, `flow/sta.tcl` times the routed database in OpenSTA once for each corner,
with that corner's Liberty alone, the committed SDC (with its derate) and the SPEF that the
flow extracted with OpenRCX. Every output must end a setup and a hold path. Then
`flow/figures.py` prints the slacks, their worst as `slack_ns`, and `violations`, the count
of entries in detailed routing's DRC report, which must agree with the router's own
metric. A missing report or log fails the bench. Last, the routed netlist (`6_final.v`)
goes through the same two benches as the other views.

| Corner | Liberty | Against the channel's range |
|---|---|---|
| slow | ss_100C_1v60 | slower than the worst case, 1.62 V at 85 C |
| fast | ff_n40C_1v95 | 30 mV under the 1.98 V top, the fastest that the kit has at -40 C |

## Constraints

| Constraint | Value | Reason |
|---|---|---|
| Virtual clock | 20 ns | the pins are static, and 20 ns is small against the 57 ns time constant of the 2.8 MHz wide corner |
| Input transition | 1 ns | the pins' edges; the 1 kohm source adds picoseconds on a few fF of pin |
| Input delay | 0 to 1 ns | the late arrival is the end of the pin's edge |
| Output delay | 0 | only the switch gates follow the outputs |
| Load on en, en_b | 10 fF | six minimum-size gates for each enable, with wire |
| Load on narrow | 0.3 pF | about 190 um of switch gate in the four banks |
| Derate | 0.95 early, 1.05 late | cells and nets |

## Results

From `make logic` and `make flow` on 2026-12-24. The slacks are of the routed layout
with the flow's OpenRCX parasitics, at nominal RC.

| Figure | Value | Row |
|---|---|---|
| failures (rtl + spice) | 0 | logic_bench, at most 0 |
| unknown_outputs (rtl + spice) | 0 | logic_reset, at most 0 |
| slack_setup_slow_ns | 17.47 | |
| slack_hold_slow_ns | 0.80 | |
| slack_setup_fast_ns | 18.37 | |
| slack_hold_fast_ns | 0.22 | |
| slack_ns | 0.22 | logic_slack, at least 0 |
| violations | 0 | logic_routed, at most 0 |
| failures_routed | 0 | logic_routed_function, at most 0 |
| unknown_outputs_routed | 0 | |

The worst path is the hold path at the fast corner from gain0 to en_b1, through an input
buffer, the nor2_1 and an output buffer in 0.22 ns. With no output delay, a hold check asks
only that the shortest path take some time. The hold slacks are therefore the shortest
delays.
logic_routed_function is a project row, not one of the specification's.

## The channel's netlist and the routed one

The channel's benches simulate `spice/ctrl.spice`, in which the decode is six kit cells
(nor2_2, nand2_2 and inv_2) with an inv_4 for `narrow`. The flow synthesises the same RTL
into its own choice of cells: or2_1, nor2_1, and2_2, nand2_1, two inv_1, a buf_12 for
`narrow` and buf_2 at the other ports. The two netlists differ in cells and drive, and neither is
derived from the other. What ties them together is that both, and the RTL, pass the same
testbench and power-up test with no failure, and all three have the same function. The
channel's netlist, with its own drive, is simulated in ngspice inside every channel bench.

## Planted fault

`tests/faults/ctrl_en3_or.patch` decodes en3 as gain1 | gain0 in the RTL. Codes 1 and 2
then give 6 and 8 units where 2 and 4 are needed. Applied to a copy, the testbench prints
`failures = 8`, and the sign-off's fault check reports it as caught by logic_bench.
