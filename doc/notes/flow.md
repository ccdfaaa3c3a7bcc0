# Correction logic through the OpenROAD flow

The correction logic (rtl/gadres_correction.sv) is placed and routed on the IHP SG13G2 standard cells by the stock OpenROAD-flow-scripts flow of the kit. The design configuration, SDC and hooks are in flow/. `flow/run.sh` runs synthesis through the final report in a work folder of its own, then opens the routed design in OpenROAD once more and prints the figures below. Run it from anywhere:

    flow/run.sh                 # works in build/flow/work
    flow/run.sh build/flow/try  # or in a folder of your choice

Under signoff it works in $SIGNOFF_DIR. Nothing is written into the flow's own tree. The flow runs with two threads (NUM_CORES=2). With the LVS step, `/usr/bin/time -v bash flow/run.sh build/helperC/flow` took 72 s of wall time and 70.5 s of CPU time (63.1 s user, 7.4 s system) on this machine.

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
| lvs_mismatches | the kit's KLayout LVS deck on 6_final.gds against 6_final.v (see below) |

Setup includes the recovery checks of the reset and hold includes removal. The script exits non-zero when a flow step fails, a result or report is missing, the LVS deck cannot run, or a figure cannot be read.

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

## Layout versus schematic

The flow's own `make lvs` compares nothing on this platform. The platform leaves KLAYOUT_LVS_FILE unset, so the target writes "LVS not supported on this platform" into 6_lvs.lvsdb and exits 0 (`make -C /opt/orfs/flow DESIGN_CONFIG=flow/config.mk WORK_HOME=build/helperC/flow lvs`). Setting the variable would not be enough, because the target passes in_gds, cdl_file and report_file to the deck, while the kit's deck reads input, schematic and report.

We therefore compare the routed block with its final netlist using the kit's own KLayout LVS deck (the SG13G2 LVS runset of the PDK, run through its run_lvs.py). `flow/lvs.sh WORK` does it after the final report, and flow/run.sh calls it on its own work folder:

1. OpenROAD reads 6_final.v with the technology and cell LEF, ties every cell's VDD and VSS pin to nets of those names, makes them ports, and writes a CDL with `write_cdl -masters` against the cells' CDL (flow/write_cdl.tcl).
2. The script puts that CDL and the standard cells' CDL into one file, lvs/gadres_correction.cdl, whose first line says that it is generated.
3. run_lvs.py compares 6_final.gds with it, with `--topcell gadres_correction --run_mode deep`, into lvs/run.
4. flow/lvs_report.py reads the deck's database (6_final.lvsdb) and log and prints `lvs_mismatches`.

The figure counts every circuit, net, device, pin and subcircuit of the cross-reference that is not a clean match (a match with a warning counts too), plus every error in the comparison log, where the deck's strict port check puts missing or renamed top-level ports. Note that run_lvs.py exits 0 when the netlists do not match, so the figure is taken from the database and never from the exit code. The reader fails when the database or log is missing or cannot be read, when the database holds no comparison or does not pair the top cell, when the log has no verdict, and when the log says the netlists differ but the database shows no difference. A failed LVS step makes flow/run.sh fail, with no figures printed.

What the deck needs from the block:

- Deep mode (`--run_mode deep`), for the port names (see Failures met).
- Nothing for fillers. The sg13g2_fill_1 and sg13g2_fill_2 cells hold no devices, and the deck's default simplification purges them from the layout netlist. The Verilog netlist leaves them out too.
- Nothing for taps. The platform places no tap cells (its tapcell step only cuts the rows).
- No decaps. The fillers contain no decap cells (FILL_CELLS in flow/config.mk). A decap holds transistors but has no instance in 6_final.v, so it would show up as a mismatch and would have to be added to the CDL.

On the current layout the deck reports "Netlists match" and the figure is 0 (`bash flow/run.sh build/helperC/flow`). The cross-reference pairs 29 circuits (the top and 28 cell types), 283 cell instances, 544 nets, 218 devices and 190 pins, all as clean matches. Two planted faults were run by hand through run_lvs.py and flow/lvs_report.py on the same layout:

| fault | lvs_mismatches |
| --- | --- |
| the two inputs of X_074_ (sg13g2_nand2b_1) swapped in the CDL | 4 |
| one sg13g2_dlygate4sd3_1 instance deleted from the GDS | 9 |

The step costs 7.9 s of CPU time (7.3 s user, 0.5 s system) and 8.7 s of wall time, measured with `/usr/bin/time -v flow/lvs.sh build/helperC/flow`. The deck sets no thread count, and the run used 90 % of one CPU.

## Failures met

**Hold repair ran out of buffers.** With HOLD_SLACK_MARGIN at 0.1 ns the repair after the tree stopped with RSZ-0060 (maximum buffer count). The shift-register links have about 0.06 ns of hold slack at the fast corner, so every one of them was below the margin and got a buffer. The margin is now 0.05 ns, and the repair inserts 28 hold buffers, mostly behind the input ports.

**Clock root over its fanout limit.** With CTS_BUF_DISTANCE at 100 µm the tree builder put no buffers on the short H-tree branches of this small die, and the root buffer drove all 16 cluster buffers against Liberty's limit of 8. At 50 µm it inserts buffers at the branches (21 clock buffers in all), and the fanout check is clean.

**Port names in flat mode.** The deck's default flat mode merges the cells' own pin labels into the top-level nets, so the port on clk is named "A,clk" in the layout. In a flat run on the same layout every device and net matched, but the deck's strict port check failed on all 31 signal ports and the deck reported a mismatch. Deep mode keeps the cells' labels inside the cells, and the ports match.

## Not covered

One run of `make drc` (the kit's minimal KLayout deck) on the routed block found only the chip-level density rules, because the block has no metal fill. It is not part of the bench.

LVS compares the layout with 6_final.v, which the flow writes from the same database as the GDS. It checks the layout of the cells and their wiring, not the synthesis against the RTL.

The flow extracts a single set of parasitics, and the final timing uses it at both corners. The detailed router skips the LEF58_ENCLOSURE rules that have no cut class (DRT-0349), so its count does not cover them.
