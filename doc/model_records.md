# Model records

The transistor chain converts a 64-sample record, which an 8-bit quantizer limits on its own, so
the converter's linearity and its long spectra come from the real-number model (doc/model.md).
Each record first runs the block benches of model_mc at its corner: stage 1 from its extraction,
every other block from its schematic, ten comparator mismatch samples and the noise bench. It
writes the model's parameter file into its own run folder, so a record always uses the parameters
of its own signoff run. It then converts on the nominal die, with every capacitor at its nominal
value and no random comparator offset, but with the systematic thresholds and offsets, finite gain
and settling of the block runs, and with the sampled and amplifier noise on.

Both records are command benches of signoff/records/model_records.toml, which includes
signoff/betapipe.toml. They take too long for CI, and `make signoff` reads only signoff/*.toml, so
they are make targets and this file records their last runs.

| Target | Command | Wall time |
|---|---|---|
| `make linearity` | `signoff sim signoff/records/model_records.toml model_linearity --corner tt,ss_cold,ss_hot -j 1 --out build/records/linearity` | 10 min 42 s |
| `make spectrum` | `signoff sim signoff/records/model_records.toml model_spectrum --corner tt,ss_cold,ss_hot -j 1 --out build/records/spectrum` | 9 min 28 s |

The block runs of one corner keep three ngspice processes busy for about three and a half
minutes, so `-j 1` runs the corners one after another to stay within the 8 cores. The model adds
18 s for the ramp and under a second for both tones. Each corner's run folder is
build/records/linearity/spec/model_linearity/CORNER (or the spectrum's equivalent) and holds
model_parameters.txt, the block runs under blocks/, and the record's own files.

## Code density

We use a ramp rather than a sine. The model has no memory between samples and no tracking
bandwidth, so the frequency of the stimulus makes no difference, and a ramp gives every code the
same number of hits, so every code's DNL is measured to the same resolution and no amplitude or
offset has to be estimated first. The ramp has 2^18 = 262,144 evenly spaced points from -1.02 to
+1.02 full scale (vin from -1.02 vref to +1.02 vref). Codes 0 and 255 take the overrange, each
inner code gets about 1004 hits, and the ramp's own step limits the DNL to 0.001 LSB. The noise
seed is LINEARITY_SEED (1) in betapipe/records.py.

betapipe.linearity.code_density gives the DNL of codes 1 to 254 and the INL against the end-point
line. The bench prints dnl_max_lsb, dnl_min_lsb, inl_max_lsb and missing_codes (with a note listing
any missing code), and writes linearity.txt with one line per inner code: code, hits, DNL and INL
in LSB.

## Spectra

Two 4096-point coherent records are converted on the nominal die with the noise on:

| Record | Cycles | Frequency | Level | Noise seed |
|---|---|---|---|---|
| nyquist | 2039 | 4.978 MHz | -1 dBFS | NYQUIST_SEED (2) |
| quarter | 1021 | 2.493 MHz | -6 dBFS | QUARTER_SEED (3) |

Both counts are primes, so they are co-prime with 4096. We took 2039 rather than 2047 because the
third and fifth harmonics of 2047 fold back 2 and 4 bins beside the tone, where those of 2039 land
18 and 36 bins away. For the same reason the quarter-rate tone has 1021 cycles rather than 1023.
betapipe.spectrum.sine_figures gives SNDR, SFDR, THD over harmonics 2 to 5 and ENOB as
(SNDR - 1.76)/6.02, with no correction for the level, so the -6 dBFS record's ENOB is about 0.8 bit
below the other one. The model has no tracking bandwidth, jitter or memory, so the two records
differ in level, not in any effect of frequency. The bench prints each figure with the record's name
in front (nyquist_sndr_db, quarter_thd_db and so on), and writes the codes to nyquist_codes.txt and
quarter_codes.txt.

## Results

Both runs were made on 2026-12-23 on the 8-core build machine, with other jobs sharing it. Every
corner of both runs finished and printed its figures, and neither command failed.

Linearity, from `make linearity`:

| Figure | tt | ss_cold | ss_hot | Unit |
|---|---|---|---|---|
| worst DNL magnitude | 0.037 | 0.038 | 0.043 | LSB |
| least DNL | -0.037 | -0.036 | -0.043 | LSB |
| worst INL magnitude | 0.060 | 0.058 | 0.064 | LSB |
| missing codes | 0 | 0 | 0 | |
| hits per inner code | 1004.5 | 1004.4 | 1004.5 | |

Spectra, from `make spectrum`, beside an ideal 8-bit quantizer on the same input:

| Figure | tt | ss_cold | ss_hot | ideal | Unit |
|---|---|---|---|---|---|
| SNDR, 4.978 MHz at -1 dBFS | 48.54 | 48.66 | 48.53 | 48.75 | dB |
| SFDR, 4.978 MHz at -1 dBFS | 68.89 | 66.63 | 66.68 | 67.42 | dB |
| THD, 4.978 MHz at -1 dBFS | -74.69 | -83.13 | -79.55 | -90.46 | dB |
| ENOB, 4.978 MHz at -1 dBFS | 7.77 | 7.79 | 7.77 | 7.81 | bits |
| SNDR, 2.493 MHz at -6 dBFS | 43.55 | 43.65 | 43.50 | 43.72 | dB |
| SFDR, 2.493 MHz at -6 dBFS | 63.44 | 61.94 | 62.06 | 60.52 | dB |
| THD, 2.493 MHz at -6 dBFS | -72.44 | -70.37 | -69.57 | -70.84 | dB |
| ENOB, 2.493 MHz at -6 dBFS | 6.94 | 6.96 | 6.93 | 6.97 | bits |

The nominal die stays within 0.25 dB of the ideal quantizer's SNDR at all three corners, so
quantization sets these records and the circuit's own errors and noise cost little. The ideal
quantizer's SFDR of 67.4 dB and 60.5 dB shows that the spurs are the record's quantization pattern
rather than distortion of the model. At -6 dBFS the model beats the ideal quantizer's SFDR because
its noise breaks that pattern up.

The INL has two steps, at codes 96 and 160, where stage 1 decides (+/-vref/4). Stage 1's residue
gain falls short of 2 by the factor 1/(1 + 1/(a0 beta)), and the transfer steps by 64/(a0 beta)
LSB at each decision. The block runs give a0 beta of 1773 at tt, 2044 at ss_cold and 1658 at
ss_hot, which predicts steps of 0.036, 0.031 and 0.039 LSB, and the mean INL changes by 0.031 to
0.036 LSB across each step in the records. Stage 1's C2/C1 differs from 1 by 3e-5, which adds only
0.002 LSB.

The worst DNL sits at those two codes and in the noise. Two further conversions at the tt
parameters of the linearity run show how much is noise: with the noise off the worst DNL is
0.032 LSB (0.005 LSB rms), and with the noise on and seed 7 it is 0.043 LSB (0.012 LSB rms, the
same rms as the recorded run). About 0.01 LSB rms of the DNL is therefore the noise's scatter at the
code edges, and the worst DNL moves by about that much from seed to seed. These two conversions
were run once in Python with betapipe.model.convert on that run's model_parameters.txt, and are not
a make target.

Every figure above is the nominal die. The spread over mismatch comes from the 200-die Monte Carlo
of model_mc.

## Pictures

`make plots` draws the pictures of the tt runs from the run folders of the two targets, with
commands of the form `python3 -m betapipe.plots linearity|spectrum RUN_FOLDER PNG "RUN NAME"`
(PLOT_CORNER=ss_hot, say, draws another corner). The pictures below were made from the runs of
2026-12-23, and each title names its run and corner. The figures of the other corners are in the
tables above.

![DNL and INL at tt](img/model_linearity_tt.png)

`python3 -m betapipe.plots linearity build/records/linearity/spec/model_linearity/tt doc/img/model_linearity_tt.png "make linearity"`

![Spectra at tt](img/model_spectrum_tt.png)

`python3 -m betapipe.plots spectrum build/records/spectrum/spec/model_spectrum/tt doc/img/model_spectrum_tt.png "make spectrum"`

## DNL spread over the Monte Carlo dies

`make plot-dies` draws doc/img/model_dies_dnl.png from die_dnl.txt in a model_mc run folder
(MODEL_MC_RUN, by default build/model_mc/spec/model_mc/ss_cold). The file has one line per die
with the DNL of codes 1 to 254 in LSB. The picture shows each code's DNL range over the dies and a
histogram of every die's worst DNL magnitude against the specification's 0.5 LSB, with the count
of dies within it. A missing code has a DNL of -1, so a die within 0.5 LSB has no missing code.

`make model_mc` runs model_mc at ss_cold and ss_hot into build/model_mc, as CI does. The committed
doc/img/model_dies_dnl.png was drawn from the ss_hot model_mc run of the sign-off run in CI on
commit d677aa7 (2026-12-23), where all 200 dies were within 0.5 LSB with a worst DNL of 0.45 LSB,
with `python3 -m betapipe.plots dies RUN_FOLDER doc/img/model_dies_dnl.png "CI run on d677aa7"`.
tests/test_plots.py draws the same picture from tests/cases/die_dnl.txt, a 200 x 254 table in the
same format written by tests/cases/die_dnl.py, in which 198 of the 200 dies are within 0.5 LSB.
