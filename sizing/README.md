# Sizing

The detector core is sized from the kit's own device curves. One ngspice run sweeps VGS of nfet_01v8 and pfet_01v8 at the two lengths in use, with the source and body at 0 and the drain at the voltage that the device sees in the detector. The code reads the tables, extracts the slope factor n, the specific current per square and the threshold by the gm/ID method, and sizes M1, the sink row and CF from them. The sizes go to two generated files that are committed with the code, so that the schematic and the layout read the same sizing.

## Running

`python3 -m sizing` runs the sweeps, prints the report and rewrites the generated files. It needs ngspice on the PATH and the sky130A kit under `PDK_ROOT`, and loads the kit's `libs.tech/combined` models at tt.

| command | does |
|---|---|
| `python3 -m sizing` | sweeps, sizes, writes `sizes.spice`, `sizes.tcl` and `build/sizing/report.txt` |
| `python3 -m sizing check` | fails if the committed sizes differ from what the sweep gives |
| `python3 -m sizing compare` | runs the follower and mirror testbenches and sets each prediction beside its simulation |
| `python3 -m sizing.bias weights` | picks the PTAT and CTAT weights of the bias generator, with the resistor coefficients restored |
| `python3 -m sizing.bias study` | runs the bias generator's supply, loop and start-up benches at every corner of the lock into `build/bias_work/` |
| `python3 -m sizing.bias crossings` | runs the supply bench at sf and fs crossed with low and high resistors and capacitors |
| `python3 -m sizing.bias block_crossings` | runs the block's dc and start-up benches at ss and sf with low resistors and capacitors at 125 C and 1.2 V, and at ff and fs with high ones at -40 C and 1.95 V, into `build/bias_work/block_crossings.txt` |
| `python3 -m sizing.noise` | runs the block's noise bench at every corner of the lock on the schematic, with RB as built and in 2, 8 and 12 segments, into `build/noise_work/`, and writes `benches/noise_source.inc` |
| `python3 -m sizing.tran step` | runs the tran bench at tt and ss_hot_lowrc with the time-step cap of the shared tran run and with half of it, into `build/bias_work/tran_step.txt`, and fails if the envelope moves by 0.5% or more |
| `python3 -m sizing.tran seeds` | runs the tran_noisy bench at tt under seeds 1 to 4 and the tran bench once, into `build/bias_work/tran_seeds.txt`, with each noisy envelope's distance above the noiseless one. Seed 1 is signoff's, so its figure matches `signoff sim` of tran_noisy |
| `python3 -m sizing.budget [BENCH ...]` | times `signoff sim` of each bench of signoff/wake.toml at each corner on one core, and the mismatch samples once at tt, into `build/budget/budget.txt` |
| `python3 -m sizing.seeds SAMPLE --seeds FIRST-LAST [-j N] [--ngspice-defaults]` | reruns one sample deck that `signoff sim` left (its `run.sp` and `cells.spice`, with signoff's ngspice settings from the run's `spice` folder) under each seed of the range, into `build/seeds/`, with the mean, sigma and range of one figure, and fails if a seed gives no figure or one outside `--window` (250 to 360 for env_mv). `--ngspice-defaults` runs in ngspice's default mode, which draws other mismatch for the same seed |
| `python3 -m sizing.level [CANDIDATE ...]` | writes a copy of the bias generator for each level element of the study, with the block's schematic and a copy of signoff/wake.toml that names both, into `build/level_study/CANDIDATE/`, and runs `benches/bias_level.sp` on it at every corner of the lock into `build/level_study/levels.txt` |
| `python3 -m sizing.width [WIDTH ...] [-j N] [--corner LIST]` | writes a copy of sizes.spice for each unit width of M1 (1.82, 2.73, 3.64, 4.55, 5.46 and 7.28 um by default, eleven units at the same length), with both schematics and a copy of signoff/wake.toml on it, into `build/width_study/WIDTH/`, runs `signoff sim` of the tran and ac benches on the schematic at tt and ff_hot_low, N widths at a time, and writes the envelope, residue, bandwidth range and gate amplitude of each into `build/width_study/widths.txt`. A run that leaves out a figure fails the study |
| `python3 -m sizing.bias attempts` | applies each patch of `sizing/attempts/` to a copy of `sizing/attempts/loop_study.spice`, the netlist as the loop study left it, and runs the loop, start-up and supply benches on it |
| `python3 -m sizing.model SIGNOFF_DIR --commit HASH` | writes `models/envelope_detector_params.inc`, the Verilog-A model's parameters for each corner, from a run of `signoff run signoff/wake.toml` at that commit, and refuses a run whose report hashes other netlists or benches than the commit's |
| `python3 -m sizing.model_check SIGNOFF_DIR` | runs the tran and ac benches on the model at every corner into `build/model_check/` and fails unless each envelope and bandwidth lies within 10% of the run's extracted figure (doc/views_model.rst) |

A rule that fails stops the run before the sizes are written, and the report names the rule.

## Outputs

| file | holds |
|---|---|
| `sizing/sizes.spice` | `.param` lines, widths and lengths in um, CF's upper width among them, with the detector and reference currents |
| `sizing/sizes.tcl` | the dict `wake::sizes`, one entry for each of m1, m2, reference and cf, with the bank's kind in cf |
| `build/sizing/*_short.txt`, `*_long.txt` | the sweep tables, one for each device and length |
| `build/sizing/report.txt` | extracted values, sizes, predictions and rules |
| `benches/noise_source.inc` | amplitude and step of the trrandom source at the gate and of the env_ref source, from the noisiest corner |

A sweep table starts with a settings line (`* DEVICE w=.. l=.. vds=.. vsb=.. temp=..`) and the column line `vgs id gm`, followed by one row of three numbers for each step. For the pfet the table holds VSG and the source current, both positive. Any other line stops the run with its line number.

## Extraction

| figure | method |
|---|---|
| n | the peak of gm/ID, equal to 1/(n UT) in weak inversion |
| specific current | the drain current where gm/ID has fallen to half its peak, divided by the inversion coefficient at which the EKV model puts that point (2.54) and by W/L |
| threshold | the VGS where gm/ID is 0.5/ln 2 of its peak, which is the EKV VT0 at an inversion coefficient of ln(2)^2 |
| n by slope | a straight-line fit of ln ID over VGS between inversion coefficients of 1e-4 and 1e-3, as an independent check |

gm is the model's own @m[gm]. A sweep whose gm/ID peak lies above an inversion coefficient of 0.01, or that never falls to half its peak, is refused.

## Rules

| device | rule |
|---|---|
| M1 | eleven units of the starting width (M1_START_W in targets.py), widened on the 0.01 um grid only if the inversion coefficient at the detector current would exceed 0.1 |
| M2 | eleven units of the sink row at L 4 um, as many units as the detector current holds reference currents, widened only if its saturation voltage at 125 C would not fit under the lowest env level |
| CF | CF_ROWS by CF_COLUMNS stacked sites of width CF_W, at the length on the 0.01 um grid whose capacitance, both MiMs at the nominal corner, is nearest the capacitance that centres the extracted bandwidth span geometrically on POLE_TARGET |
| envelope | the predicted step at 125 C meets the envelope row of the specification |
| pole | the extracted bandwidth span at the chosen length lies inside POLE_WINDOW and the bandwidth row |

The step is n UT ln I0(A/(n UT)) for a body tied to the source, at -40, 27 and 125 C, with n from the 27 C sweep.

The span ends at ff_cold_highrc with 125 C and 1.2 V and at ss_hot_lowrc with -40 C and 1.95 V. The bandwidth at each end is the node's conductance over 2 pi times its capacitance. The conductance is a fixed ratio to gm = I/(n UT) at 27 C. The capacitance is CF at the end's MiM corner, the wiring that Magic's extraction adds on the stacked bank's middle plate, and the rest of the node. SPAN_ENDS in targets.py holds the ratio and the rest of the node, in the schematic and in the extracted wiring, from the runs that its comment names. The sizing finds the length that centres the span by bisection and stops with an error when no length of the kit's range does.

## Checks against ngspice

tests/test_sizing.py compares each prediction with one run at tt and 27 C. The follower is one nfet of M1's total width with its body on its source, an ideal sink and CF's stacked sites. Its gate is biased so that env sits at the planned level.

| prediction | testbench | tolerance |
|---|---|---|
| n | the subthreshold slope of the same sweep | 5% |
| envelope step | follower transient, mean env with and without the carrier | 20% |
| pole | follower ac, -3 dB point | 10% |
| mirror current | reference unit on an ideal reference current, sink row drain at env | 5% |

The prediction takes n at the peak of gm/ID. M1 runs slightly below that peak and its gate capacitance loads env, so the transient step reads about a tenth below the prediction and the pole a few percent below. The tests also hold the extraction against a synthetic EKV sweep in tests/cases with known n, specific current and threshold.

## Noise source

The noise bench (benches/noise.py) integrates the output noise of the block over the envelope band, 1 kHz to 10 MHz, and refers the noise at env to a white density of a source in series with the gate. Its weight is the in-band integral of the squared transfer from that source to env, which holds the high-pass of RB with the coupling capacitor and the pole of CF.

ngspice turns each res_xhigh_po body into a behavioural source, which carries no noise in .noise. The bench therefore adds an injector across every body it finds in the expanded listing, a plain resistor of the body's restored value at the circuit temperature whose noise current a current-controlled source copies across the body.

trrandom of type 2 holds a gaussian draw for each step NT, so its density is 2 NA^2 NT sinc^2(f NT). The step is 50 ns, which keeps the density within 1% up to the 1 MHz top of the bandwidth row, and NA is the gate density over the square root of 2 NT. The env_ref source of the chain bench is independent of the gate source and carries the band power by which env minus env_ref exceeds env, since the vg1 part of the noise is common to both outputs.
