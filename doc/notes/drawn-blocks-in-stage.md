# The drawn sampler and sub-ADC inside the stage

Every row of signoff/gadres.toml is judged with the core, the sampler and the sub-ADC extracted and
merged (`make extract`), the other four blocks on their schematics and the wiring cell between them.
The run's cells.spice shows it: the three drawn cells carry `pre_layout=0` on their devices and their
wiring capacitors.

## The model's agreement at 30 MS/s

With the first drawing of the sub-ADC, the model bench at ss_hot and 30 MS/s read 49.9% of full
scale against the 0.05% of model_agreement_ss_hot_30msps (`signoff sim signoff/gadres.toml model
--corner tt,ss_hot --samples 0`, on the working tree before the sub-ADC's fix). The three other
model runs agreed within 0.016%.

The size of the figure is one decision. We read the stage's decisions (dh, dl in the bench's
residue_samples.txt) against the model's codes (model_residues.txt) for each input. At −0.105 V the
stage chose D = −1 (DL low) at 30 MS/s, where it chose D = 0 at 20 MS/s, and the model chose D = 0.
The model takes its thresholds from the sub-ADC alone, and that first drawing put the low threshold
5.3 mV low at ss_hot, at −105.3 mV, 0.3 mV below the input. Inside the stage at 30 MS/s the
threshold lay above −105 mV. The residue bench puts four of its inputs 5 mV from the nominal
thresholds, so a comparator whose systematic error comes near 5 mV lets the model and the stage
resolve an input differently, and the agreement row then reads the sub-DAC step of Vref/2.

The trial was the fix itself. With the sub-ADC's systematic shift removed (the sub-ADC layout note),
the same command gave 0.0167% at ss_hot and 30 MS/s and 0.0137% at most elsewhere, with the sub-ADC
alone at −3.71 and +2.54 mV at ss_hot. The row holds only while both thresholds stay well inside
5 mV of nominal at every corner that the model rows run, which the rows drawn_threshold_high and
drawn_threshold_low of signoff/subadc.toml hold at tt, ss_hot and ff_cold.

## Comparator thresholds on schematic and extracted

comparator_high and comparator_low state the thresholds on schematic, and gadres.toml gives the
sub-ADC one netlist, so CI judges them on the extracted sub-ADC. `make comparator-schematic` runs the
30-sample bench once on the schematic. On commit 1964628 it gave −18.2 to +22.3 mV (high) and −18.9
to +16.3 mV (low), mean ± 3σ at tt, with +0.98 and −0.98 mV without mismatch. CI on the same commit
gave −15.4 to +12.4 mV and −18.9 to +17.0 mV on the extraction, so here the schematic is the closer
of the two to ±50 mV. The only change to the schematic in this step is that it lost its estimated
wire loads (their nets lie inside the drawn cell now), and its +Vref/4 figure moved from the −18.4 to
+19.7 mV of the earlier datasheet. We did not trace which part of the extraction narrows the spread.
