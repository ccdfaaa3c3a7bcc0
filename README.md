# gadres

gadres is a 1.5-bit, gain-of-two switched-capacitor residue stage (MDAC) on IHP SG13G2. It is the
first stage of a 10-bit pipelined ADC with a full scale of 0.8 Vppd, and it settles to 0.15% of full
scale 20 ns into its amplify phase at 20 MS/s. Cs and Cf (1 pF a side each) both track the input with
bottom-plate sampling. In the amplify phase Cf flips around the OTA and Cs goes to the level that the
two comparators chose, so the output is 2·Vin − D·Vref with D in {−1, 0, +1}.

The OTA is a PMOS-input folded cascode with both cascodes gain-boosted, a switched-capacitor CMFB and
a cascode bias generator mirrored from a 20 µA bench current. Its input pair is sized with the revised
settling model of Aminzadeh, Lotfi and Mafinezhad ("Design of low-power single-stage operational
amplifiers based on an optimized settling model", Section 4.1), which ends slewing where the
small-signal slope equals the slew rate. For the first cut that asks for a 304 µA tail where the
conventional model asks for 344 µA (`make size`).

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

Figures from `signoff run signoff/gadres.toml` in `.ci/run` on a clean clone of commit 54c5f2b. Every
stage row is judged with the drawn OTA core's capacitance extraction inside the stage and the other
blocks on their schematics. The datasheet has every row, its worst corner and its source.

| row | limit | tt | worst of five corners |
|---|---|---|---|
| residue error 20 ns into P2 | ≤ 0.15% of FS | 0.0078% | 0.097% (ss_hot) |
| the same with the stage's offset removed, mean + 3σ of 30 runs | ≤ 0.15% of FS | 0.033% | tt only |
| open-loop DC gain | ≥ 66 dB | 83.4 dB | 77.6 dB (ss_hot) |
| phase margin, amplify-phase loop | ≥ 60° | 90.0° | 88.3° (ff_cold) |
| input-referred noise at 85 C (estimate from .noise) | ≤ 150 µV rms | 136.7 µV | 140.6 µV |
| comparator thresholds, mean ± 3σ of 30 runs, sub-ADC alone | ±50 mV | −18.4 to +19.7 mV | tt only |
| comparator thresholds inside the stage, mean ± 3σ of 30 runs | ±50 mV | −20.4 to +19.3 mV | tt only |
| power at 20 MS/s | ≤ 1.5 mW | 1.28 mW | tt only |
| residue error at 30 MS/s (stretch) | ≤ 0.15% of FS | 0.32%, not met | 1.05% (ss_hot) |

The OTA core is drawn (layout/ota_core.py, 72 × 117 µm) and clean in the kit's DRC and in LVS, and every
row above is judged with its capacitance extraction inside the stage. The real-number model, the
correction logic with its flow and the settling sweep are not built yet. They stand in signoff/pending,
with the rows that wait for them.

## Commands

| command | what it does |
|---|---|
| `make sim` | the residue bench at tt, printing the residue table (the main figure) |
| `make test` | builds the tables and the layout, prints the sizer report, measures the layout rules, runs pytest and `signoff run` on each configuration in signoff/ (the test command, which CI runs) |
| `make tables` | gm/ID tables of sg13_lv devices at the five corners and the comparator delay table, into build/tables |
| `make size` | the sizer's report under both settling models |
| `make plots` | the datasheet plots, from a fresh `make sim` |
| `make layout` | draws the OTA core into build/layout/ota_core.gds (never committed) |
| `make layout-rules` | our own measurement of the kit's LU.b and wide-metal spacing rules on the core |
| `make layout-png` | the layout picture of the datasheet |
| `make crossings` | each block's shortest bench at the crossings of the supply, temperature and passive ranges, outside CI |

The project needs `signoff`, the sign-off command installed on the design machine, and ngspice with
the IHP SG13G2 kit under `PDK_ROOT`. Python packages are in requirements.txt. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failure is on the pending
list, signoff/pending, which CI prints.

## Layout of the project

| folder | content |
|---|---|
| design/ | one hand-written SPICE subcircuit a file, and the stage top gadres.spice |
| benches/ | ngspice decks and the bench-only next-stage load |
| sizing/ | settling models, gm/ID and delay table generators, the sizer |
| layout/ | the gdstk script of the OTA core, our own rule checks and the layout picture |
| measure/ | the residue measurement behind the residue bench |
| tests/ | pytest, own cases in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review table, design notes, plots |
| signoff/ | the locked limits, the configuration and the pending list |
