# gadres

gadres is a 1.5-bit, gain-of-two switched-capacitor residue stage (MDAC) on IHP SG13G2. It is the
first stage of a 10-bit pipelined ADC with a full scale of 0.8 Vppd, and it settles to 0.15% of full
scale 20 ns into its amplify phase at 20 MS/s. Cs and Cf (1 pF a side each) both track the input with
bottom-plate sampling. In the amplify phase Cf flips around the OTA and Cs goes to the level that the
two comparators chose, so the output is 2·Vin − D·Vref with D in {−1, 0, +1}.

The OTA is a PMOS-input folded cascode with both cascodes gain-boosted, a switched-capacitor CMFB and
a cascode bias generator mirrored from a bench current of 1 µA per MS/s (20 µA at 20 MS/s). Its input pair is sized with the revised
settling model of Aminzadeh, Lotfi and Mafinezhad ("Design of low-power single-stage operational
amplifiers based on an optimized settling model", Section 4.1), which ends slewing where the
small-signal slope equals the slew rate. At 20 MS/s, with the 0.61 ns that the stage takes before
its loop takes over, that asks for a 305.5 µA tail where the conventional model asks for 345.5 µA
(`make size`).

```
          VREFP VCM VREFN                               IBIAS
             |   |   |                                    |
VINP/VINN -+-> sampler (Cs, Cf, switches) -TOP-> ota_core + ota_boost --+--> VOUTP/VOUTN
           |        ^ Cs to VREFP/VCM/VREFN    ^ CMC         ^ bias   |    next stage, 1 pF/side
           |        | Cf to output in P2       |             |        |
           |        +------------- feedback ---+-------------+--------+
           |        ^ sub-DAC controls         cmfb (sense always, refresh in P1)
           +-> subadc (ladder, 2 StrongARM) -DH,DL-> logic (decode, drivers, clock buffers)
P1 P1E P2 -------------------------------------------> logic
```

## Results

Figures from `signoff run` on each configuration in signoff/ inside `.ci/run` on a clean clone of
commit f6b6195, which ended SIGNOFF PASS for all four. Every stage row is judged with the drawn
core, sampler and sub-ADC extracted inside the stage and the other blocks on their schematics. The
datasheet has every row, its worst corner and its source.

| row | limit | tt | worst corner | source |
|---|---|---|---|---|
| residue error 20 ns into P2 | ≤ 0.15% of FS | 0.0060% | 0.021% (ss_hot) | transistors |
| the same with the stage's offset removed, mean + 3σ of 30 runs | ≤ 0.15% of FS | 0.037% | tt only | transistors |
| residue error at 30 MS/s and 30 µA (stretch) | ≤ 0.15% of FS | 0.012%, met | 0.0741% (ss_hot), met | transistors |
| the same with IBIAS at 27 µA (ss_hot) and 33 µA (ff_cold) | ≤ 0.15% of FS | | 0.088% (ss_hot) | transistors |
| residue error at 10 MS/s and 10 µA | ≤ 0.15% of FS | 0.0079% | 0.0091% (ff_hot) | transistors |
| open-loop DC gain | ≥ 66 dB | 85.7 dB | 80.3 dB (ss_hot) | extracted core, rest schematic |
| phase margin, amplify-phase loop | ≥ 60° | 86.6° | 85.5° (ff_cold) | extracted core and sampler, rest schematic |
| input-referred noise at 85 C, an estimate from .noise plus sampled-capacitor noise | ≤ 150 µV rms | 135.4 µV | 143.5 µV (ff_cold) | extracted core and sampler, rest schematic |
| +Vref/4 and −Vref/4 thresholds, mean ± 3σ of 30 runs, sub-ADC alone | ±50 mV | −15.4 to +12.4 and −18.9 to +17.0 mV | tt only | extracted sub-ADC (on schematic, as stated, −18.2 to +22.3 and −18.9 to +16.3 mV by `make comparator-schematic`) |
| the same inside the stage | ±50 mV | −18.4 to +19.7 and −16.4 to +16.8 mV | tt only | transistors |
| Cs/Cf of the drawn array | ≤ 0.02% from one | 0.0016% | 0.0019% (ff_cold) | extracted sampler |
| comparator decision 5 mV past its threshold | ≤ 1.5 ns | 0.75 ns | 1.25 ns (ss_hot) | extracted sub-ADC |
| cycles without exactly the sub-DAC level that DH and DL name, inputs within 1.5 nV of a threshold | 0 | 0 | 0 (tt, ss_cold, ss_hot) | extracted sub-ADC and sampler, logic schematic |
| power at 10, 20 and 30 MS/s | ≤ 0.75, 1.5 and 2.25 mW | 0.70, 1.34 and 1.99 mW | tt only | transistors |
| model against transistors, 0.8 of the half period into P2 | ≤ 0.05% of FS | 0.013% | 0.016% (ss_hot, 30 MS/s) | model |
| correction logic around the model, failed checks and unknown outputs after reset | 0 | 0 and 0 | no corner | RTL |
| setup and hold slack of the routed logic, slow and fast, 5% derate | ≥ 0 ns | | 37.2 ns, 0.0559 ns | routed layout |
| routing violations and LVS mismatches of the logic | 0 | | 0 and 0 | routed layout |
| 10-bit pipeline SNDR on the model (stretch) | ≥ 58 dB | 60.5 dB, met | tt only | model |

"Transistors" means the whole stage with the drawn core, sampler and sub-ADC extracted and the other
blocks on schematic. The
stage converts from 10 to 30 MS/s with IBIAS at 1 µA per MS/s, and the residue is read at 0.8 of the
half period.

The OTA core (layout/ota_core.py, 100 × 175 µm), the sampler (layout/sampler.py, 118 × 190 µm) and
the sub-ADC (layout/subadc.py, 113 × 79 µm) are drawn and clean in the kit's DRC and in LVS, and
every stage row above is judged with their capacitance extraction inside the stage, each device's
fingers merged into the one instance of its schematic. The wires between blocks are estimated in
one wiring cell, design/wiring.spice. The real-number
model (model/) takes its parameters from block simulations at the same corner, and the correction
logic (rtl/) runs around it in Icarus and through the kit's stock OpenROAD flow. The flow's own
`make lvs` compares nothing on this platform, so flow/lvs.sh runs the kit's KLayout LVS deck on the
routed logic in its place. The row logic_lvs stays on the pending list, signoff/pending, with that
reason.

## Commands

| command | what it does |
|---|---|
| `make venv` | the Python packages of requirements.txt in a virtual environment, build/venv, which every other target puts first on PATH |
| `make sim` | the residue bench at tt, printing the residue table (the main figure) |
| `make test` | builds the tables and the layouts, extracts them, prints the sizer report, measures the layout rules, runs pytest and `signoff run` on each configuration in signoff/ (the test command, which CI runs) |
| `make tables` | gm/ID tables of sg13_lv devices at the five corners and the comparator delay table, into build/tables |
| `make size` | the sizer's report under both settling models, for 20 and 30 MS/s |
| `make plots` | the datasheet plots, from a fresh `make sim` |
| `make layout` | draws the OTA core, the sampler and the sub-ADC into build/layout/ (never committed) |
| `make extract` | Magic's capacitance extraction of the drawn blocks, each device's fingers merged into one instance, into build/pex/, which the configurations simulate |
| `make layout-rules` | our own measurement of the kit's LU.b and wide-metal spacing rules on each drawn block |
| `make layout-png` | the layout pictures of the datasheet |
| `make comparator-schematic` | the 30-sample comparator bench at tt on the schematic sub-ADC, as comparator_high and comparator_low are stated, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges, outside CI |
| `make settling-sweep` | settling time on transistors against the revised and conventional predictions over IBIAS from 12 to 30 µA at tt and ss_hot, outside CI, into doc/settling-sweep.md |
| `signoff sim benches/probe.toml probe --corner ss_hot --samples 0` | the probe bench of the first nanoseconds of P2 (doc/notes/ss-hot-settling.md), outside CI; add `--at fs=30e6 --at tamp=13.3e-9 --at ibias=30e-6` for 30 MS/s |
| `signoff sim benches/probe.toml probe_trial --corner ss_hot --samples 0` | the trials of the settling tail (doc/notes/settling-tail-30msps.md), outside CI |
| `signoff sim benches/probe.toml static_loop static_step --corner ss_hot --samples 0 --schematic` | the static benches of the same note, outside CI; they read the switches' currents by device name, which the sampler's extraction renumbers, so they run on the schematic |
| `python3 doc/cpu_by_bench.py -- signoff run signoff/gadres.toml` | CPU seconds of a run by bench (doc/notes/ci-time.md) |

The project needs `signoff`, the sign-off command installed on the design machine, ngspice with
the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog, Yosys and OpenROAD with OpenROAD-flow-scripts
under `FLOW_HOME` (default /opt/orfs/flow). Python packages are in requirements.txt, and `make venv`
installs them into build/venv, since the distribution's python3 refuses a pip install outside a
virtual environment. To run a command of the table outside make, put build/venv/bin first on PATH.
Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the pending
list, signoff/pending, which CI prints.

## Layout of the project

| folder | content |
|---|---|
| design/ | one hand-written SPICE subcircuit a file, the stage top gadres.spice and the wiring between blocks, wiring.spice |
| benches/ | ngspice decks, the bench-only next-stage load, and the model, logic and sweep command benches |
| sizing/ | settling models, gm/ID and delay table generators, the sizer |
| layout/ | the gdstk scripts of the drawn blocks and their shared kit module, the finger merge of the extraction, our own rule checks and the layout picture |
| measure/ | the residue measurement and the model's parameter extraction |
| model/ | the real-number SystemVerilog model of the stage and the 10-bit pipeline around it |
| rtl/ | the correction logic |
| tb/ | Icarus testbenches of the model and of the correction logic |
| flow/ | the OpenROAD flow script, design configuration and constraints of the correction logic |
| tests/ | pytest, own cases in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, plots |
| signoff/ | the locked limits, the configuration and the pending list |
