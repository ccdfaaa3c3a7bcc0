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

## Thresholds pumped outwards inside the stage

Inside the stage the thresholds sat 5 to 12 mV further out than on the sub-ADC testbench (+8.8 mV at tt, +12.3 mV at ff_cold), and ±105 mV resolved as D = 0. The cause was the channel charge of the reference pairs. While the comparators evaluate, every gate on a tap holds a fully inverted channel, and the ladder restores the taps over several cycles. With the strobe high for 27 ns of every 50 ns the tap common mode settled 14 mV above its ladder level just before each strobe. We shortened the strobe to the 2 ns between the fall of P1E and the rise of P2, and the in-stage error fell to 0.6 mV at tt and 2.2 mV at worst over the corners.

## Clocked charge copies made it worse

Our first fix added a copy of each input and reference device with drain and source on STROBE, so that every gate would hold the same charge in reset and in evaluation. The pumping went away (the taps ended 1.9 mV low), but the in-stage error grew to +16.2 mV at tt. The copies give their charge back at the strobe edge, while the real pairs take theirs only as the tail node falls, so the taps stood up to 19 mV high during the decision itself. We removed the copies.

## A testbench from the operating point missed the shift

The first threshold testbench ran every trial as one cycle from the operating point. It found both thresholds within 0.2 mV of nominal on the design that the residue testbench showed 5 mV off, because the taps start at their ladder level in every trial. The testbench now runs one long conversion and reads a decision every cycle after six cycles of warm-up.
