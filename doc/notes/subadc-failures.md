# Sub-ADC design failures

## Tap kickback set the systematic offset

With 1 pF from each tap to VSS alone, the thresholds came out 1.75 mV low at tt and 3.75 mV low at ss_cold. As the strobe rises, the comparator that is far from its threshold fires fast and pulls its P-side node down hard, which kicks one tap more than the other. The tap difference dropped by 3 mV during the decision of the other comparator. We added 1 pF of cap_cmim across the taps, which counts double against a differential kick, and the tt error went to 0.25 mV with the first comparator sizes.

## Offset sigma over budget

The first sizes (input pairs 4 um x 0.5 um, latch 2 um x 0.2 um) gave 9.3 mV of sigma on the high comparator over 30 samples, above the 9 mV budget. By the kit's mismatch coefficient the four input devices give about 5.5 mV, so much of the rest came from the latch. We doubled the input pairs to 8 um x 0.5 um and moved the latch to 3 um x 0.3 um (NMOS) and 2 um x 0.3 um (PMOS). The sigma fell to 6.7 mV and 5.8 mV, and the decision time at ss_cold stayed under 1 ns.

## Kit MOS devices are subcircuits

The first netlist used M lines for sg13_lv_nmos and ngspice stopped with "could not find a valid modelname". The kit wraps its PSP models in subcircuits, so every device is an X instance.

## Testbench control loop

Vectors made with `let` after a `tran` belong to that run's plot, so `destroy all` removed them between trials. Every vector that the loop carries over is now made before the first `tran`. A `destroy` of a plot that does not exist prints an Error line, which makes signoff reject the run.

The search changes the input with `alter` on the source's pulse vector. We avoided `alterparam`, because the `reset` it needs parses the netlist again and could draw new mismatch values in the middle of a sample.

The first version used a 20 ps maximum step and took 36 s. With a 0.1 ns step during the search (the decision is read 7 ns after the strobe) and 20 ps only for the two decision-time runs, it takes about 8 s. The thresholds did not change.
