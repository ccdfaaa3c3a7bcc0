# Correction logic

The correction logic (`rtl/gadres_correction.sv`) turns the codes of the eight 1.5-bit stages and the 2-bit back-end flash into the 10-bit output word. It runs on the conversion clock, 20 MS/s. All stages advance on the same rising edge, so at any edge stage k holds the code of a sample taken k-1 edges before the sample in stage 1, and the flash holds one taken 8 edges before. We register every code at the input, delay stage k by a further 9-k cycles so that the nine codes of one sample line up, and add them with one bit of overlap:

    dout = c1·256 + c2·128 + c3·64 + c4·32 + c5·16 + c6·8 + c7·4 + c8·2 + flash

Each stage code c_k = D_k + 1 is 0, 1 or 2, so the sum runs from 0 to 1023 exactly. The overlap is what makes the comparators forgiving. For example, if stage 3 decides 1 where an ideal comparator would have said 2, its residue comes out one reference higher and the stages behind it add back the 64 it missed, as long as the comparator error stays within a quarter of the reference.

## Ports

| port | width | direction | meaning |
| --- | --- | --- | --- |
| clk | 1 | in | conversion clock, 50 ns period |
| rst_n | 1 | in | reset, active low, asserted asynchronously |
| stage_codes | 16 | in | stage k code in bits [2k-1:2k-2] |
| flash_code | 2 | in | back-end flash code |
| dout | 10 | out | corrected word, zero while dout_valid is low |
| dout_valid | 1 | out | dout holds a whole sample |

## Latency

A sample whose first-stage code is registered on edge n appears on dout after edge n+9, which is 9 cycles. Its flash code is registered on edge n+8, so dout follows the flash by one cycle. The pipeline model registers its codes on the edge that samples vin, so in the testbench dout trails the sampling edge by 10 edges.

## Registers

| group | flip-flops | contents |
| --- | --- | --- |
| input | 18 | every stage code and the flash code |
| alignment | 72 | 8 to 1 cycles of delay for stages 1 to 8, 2 bits each |
| fill counter | 4 | edges since reset was released, stops at 9 |
| output | 11 | dout and dout_valid |

Every register is reset to zero. A generic Yosys run (`read_slang`, then `synth -top gadres_correction` and `check -assert`) gave 105 flip-flops with asynchronous reset, no latches and no reported problems.

## Code 2'b11

A stage encodes its two comparators as DH + DL, so 2'b11 cannot come from two settled decisions with ordered thresholds. It can appear when the upper comparator is still unresolved and the lower one is high, with the AND and the XOR of the encoder reading the slow node differently. The true decision is then 1 or 2, and the logic reads 2'b11 as 2. Either choice can be one step wrong at that stage, but reading it as 2 keeps the sum inside 0 to 1023 and needs no extra state.

## Reset

While rst_n is low, dout and dout_valid are zero. They are cleared as soon as reset is asserted, without waiting for a clock edge. After release, dout_valid rises on the 10th rising edge, together with the first sample whose nine codes were all registered after the release. Until then dout is held at zero. Codes that belong to samples taken before the release (the early slots of the later stages and the flash) are flushed out of the alignment registers before dout_valid rises, so they can be X without leaving X on the outputs. rst_n must be released synchronously to clk. The synchroniser belongs at the top level and is not part of this block.

## Testbenches

Both testbenches run in Icarus with `-g2012`, and `benches/logic/run.py` builds and runs them and prints the two figures. The script exits non-zero if iverilog or vvp is missing, a build fails, a simulation exits with an error or a figure is missing.

`tb/correction_tb.sv` feeds the pipeline model (`model/gadres_pipeline.sv`, noise on, seed 7) into the logic and rebuilds every sample from the model's own codes, each stage's code taken from its own edge, shifted into place and added to the flash code. A failure is a mismatch, a dout_valid that rises on the wrong edge, a nonzero dout while dout_valid is low, or an X or Z on dout while dout_valid is high. The input is a slow ramp from -1.1 to +1.1 times full scale (0.4 V), 17 points at quarter-LSB steps around each end of full scale, two points at 1.5 times full scale, a coherent sine of 0.98 times full scale (127 cycles in 4096 samples) and 2000 uniform random points. Every stage must give each of its three codes, the flash each of its four, and dout must reach 0 and 1023, otherwise each missing case is counted as a failure.

The bench also prints, for information only, how many samples differ from an ideal quantiser of the input. That comparison is exact only for a model with infinite gain and no noise. About 130 µV rms of input noise moves roughly one sample in eight by a code, which is what we see (1226 of 10535 samples, by at most one code).

`tb/correction_reset_tb.sv` drives the logic directly. It starts with rst_n and the codes unknown for three cycles, so every register is X, then asserts reset between edges with the codes toggling and partly X. It checks the outputs 1 ns after assertion and at every falling edge during reset. After release it drives 400 samples skewed as the pipeline delivers them, with X in the slots of samples taken before the release, and compares every word with its own reconstruction. Four fixed samples come first (all codes 0, all 2, all 2'b11, alternating), then random codes with about one 2'b11 in eight. A second reset is then asserted during the run and released again. unknown_outputs counts the output bits (dout and dout_valid, 11 in all) that were ever X or Z at any check after the first assertion.

## Results

Run with `signoff sim signoff/gadres.toml logic --corner tt --samples 0` on Icarus 13.0. The same figures came out with Icarus 12.0.

| figure | value | limit |
| --- | --- | --- |
| failures | 0 | at most 0 |
| unknown_outputs | 0 | at most 0 |
| samples compared, model bench | 10535 | |
| samples at 0 and at 1023 | 218 and 218 | |

We also ran the benches by hand on copies of the RTL with one change each, to see that they catch the errors we care about.

| change to the RTL | failures | unknown_outputs |
| --- | --- | --- |
| dout not held at zero before dout_valid | 24 | 10 |
| 2'b11 read as 3 | 540 | 0 |
| stage 1 delayed one cycle too little | 2372 | 0 |
| dout_valid one cycle early | 3 | 10 |
| stage 8 MSB lost (`tests/faults/dropped_overlap.patch`) | 3074 | 0 |

Note that the model never gave a 2'b11, so the model bench alone does not see how that code is read. Only the reset bench covers it.
