# Correction logic through the OpenROAD flow

The correction logic (rtl/gadres_correction.sv) is placed and routed on the IHP SG13G2 standard cells by the stock OpenROAD-flow-scripts flow of the kit. The design configuration, SDC and hooks are in flow/. `flow/run.sh` runs synthesis through the final report in a work folder of its own, then opens the routed design in OpenROAD once more and prints the figures below. Run it from anywhere:

    flow/run.sh                 # works in build/flow/work
    flow/run.sh build/flow/try  # or in a folder of your choice

Under signoff it works in $SIGNOFF_DIR. Nothing is written into the flow's own tree. The flow runs with two threads (NUM_CORES=2) and takes about 80 s of wall time on this machine.

## Set-up

Yosys reads the SystemVerilog through its built-in slang front end. The flow repairs and reports both Liberty corners, slow (1.08 V, 125 °C) and fast (1.32 V, -40 °C). The clock is 50 ns, and every data port gets a fifth of the period (10 ns) as its input or output delay, with a minimum of 0. That budget is our own guess until the comparator latches and the block that reads dout are timed. The SDC sets a 5% derate on cell and net delays, early and late, so that the flow's repair and our final timing both see it.

Timing is repaired once, after the clock tree is built. The flow skips its own repair in CTS, and flow/post_cts.tcl sets `clock_tree_built`, reads the SDC again (which then propagates the clock) and runs the repair and the detailed placement. The flow unsets SDC_FILE by then, so the hook reads the path from GADRES_SDC.

The tracks are made on the cells' grid (0.48 µm in x, 0.42 µm in y on Metal1 to Metal5), global routing uses a layer adjustment of 0.3, and the fillers contain no decap cells.

## Figures

| figure | read from |
| --- | --- |
| setup_slack_ns, hold_slack_ns | 6_final.odb and 6_final.spef, worst over slow and fast |
| setup_slack_{slow,fast}_ns, hold_slack_{slow,fast}_ns | the same, at each corner |
| drc_violations | the detailed router's final report (5_route_drc.rpt), checked against its last count in the log |
| antenna_violations | check_antennas on 6_final.odb |
| violations | drc_violations plus antenna_violations |
| cells, area_um2 | instances of 6_final.odb without fillers, and their area |

Setup includes the recovery checks of the reset and hold includes removal. The script exits non-zero when a flow step fails, a result or report is missing, or a figure cannot be read.

## Results

The current RTL gave these figures (tt run of the `flow` bench, which times slow and fast itself).

| corner | setup slack (ns) | hold slack (ns) |
| --- | --- | --- |
| slow | 37.17 | 0.202 |
| fast | 38.68 | 0.056 |

Setup is worst at the slow corner, on the reset's recovery into the output register. The reset is released 10 ns into the cycle and runs through a chain of placement buffers. Hold is worst at the fast corner, on the direct links of the alignment shift registers. The flow's own final report agrees to within 1 ps.

| item | value |
| --- | --- |
| cells (without fillers) | 283 |
| flip-flops | 105 |
| clock buffers | 21 |
| timing repair buffers | 78 |
| cell area | 7245 µm² |
| die area | 27179 µm² |
| routing DRC violations | 0 |
| antenna violations | 0 |

The slew, capacitance and fanout limits have no violators in the final timing log.

## Failures met

**Hold repair ran out of buffers.** With HOLD_SLACK_MARGIN at 0.1 ns the repair after the tree stopped with RSZ-0060 (maximum buffer count). The shift-register links have about 0.06 ns of hold slack at the fast corner, so every one of them was below the margin and got a buffer. The margin is now 0.05 ns, and the repair inserts 28 hold buffers, mostly behind the input ports.

**Clock root over its fanout limit.** With CTS_BUF_DISTANCE at 100 µm the tree builder put no buffers on the short H-tree branches of this small die, and the root buffer drove all 16 cluster buffers against Liberty's limit of 8. At 50 µm it inserts buffers at the branches (21 clock buffers in all), and the fanout check is clean.

## Not covered

The flow's `make lvs` fails as installed, so the script stops after the final report. One run of `make drc` (the kit's minimal KLayout deck) on the routed block found only the chip-level density rules, because the block has no metal fill. It is not part of the bench.

The flow extracts a single set of parasitics, and the final timing uses it at both corners. The detailed router skips the LEF58_ENCLOSURE rules that have no cut class (DRT-0349), so its count does not cover them.
