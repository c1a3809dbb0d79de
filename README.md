# lsa10

lsa10 is the low-side current-sense front end of the load-current monitor in a buck and LDO power-management chip on IHP SG13G2. It senses the voltage across a 20 mΩ shunt, amplifies it by 10 around a 0.1 V reference and drives the 5 pF sampling capacitor of the ADC, so the 0 to 60 mV shunt range becomes 0.1 V to 0.7 V at the output. It runs from 1.08 V to 1.32 V over -40 °C to 125 °C on sg13_lv MOS, rppd resistors and cap_cmim capacitors. The amplifier has three stages and is compensated by nested Miller capacitors with a feedforward transconductance stage (NMCF), so it reaches several MHz of closed-loop bandwidth with about 5 pF of compensation.

```
 sensep ── R1b ──┬── R2b ── vref (0.1 V)
                 └──────────────── inp ─┐   lsa10_amp
                                        ├── stage 1 ── n1 ──┬── stage 2 ── n2 ── MP ──┐
                 ┌──────────────── inn ─┘   (PMOS pair)     └───────────────── MN ────┼── out ── 5 pF
 sensen ── R1a ──┴── R2a ─────────────────────────────────────────────────────────────┘
                                             Cm1: n1 to out    Cm2: n2 to out
 ibias ── lsa10_bias ── vbp, vbn ──> stages 1 and 2
```

| Port | Direction | Range | Description |
|---|---|---|---|
| sensep | input | 0 V to 70 mV | shunt voltage, Kelvin tap at the load end of the shunt |
| sensen | input | 0 V | Kelvin tap at the ground end of the shunt |
| vref | input | 0.1 V | output reference, from a source of at most 10 Ω |
| ibias | input | 10 µA into the pin | bias current from vdd |
| out | output | 0.1 V to 0.8 V | vref + 10 (sensep - sensen), into the 5 pF ADC sampling capacitor |
| vdd | supply | 1.08 V to 1.32 V | |
| vss | supply | 0 V | ground, shared with the shunt's ground end |

The network gives out = vref + 10 (sensep - sensen), with R1 one rppd segment and R2 ten identical ones in series. Stage 1 is a PMOS pair with its n-wells on vdd and an NMOS mirror load. Stage 2 is a non-inverting NMOS pair with a PMOS mirror load, and its output n2 drives the output PMOS. The output NMOS is driven straight from n1, which makes it both the feedforward stage and the push-pull partner of the PMOS.

## Results

The table below is written by `make results` from the `spec/values.csv` files of its runs, and nothing in it is typed by hand. The extracted columns come from `signoff run --only spec` of `signoff/lsa10.toml`, `signoff/lsa10_amp.toml` and `signoff/lsa10_crossings.toml`, in which lsa10_amp is the netlist that Magic extracts (capacitance only) from its layout and the bias and network stay schematic. The schematic column comes from `signoff sim --schematic` of each bench of the same configurations, where lsa10_amp is its hand-written level over the three xschem leaves with the kit's junction areas and no wire estimates. Each cell gives the worst value and its corner, and "typical" lists the values at tt (idle first, then 60 mV, where a bench prints both). Note that signoff labels every figure of these runs "schematic" in its own table, because the bias and the network are not drawn.

<!-- results: written by make results, do not edit by hand -->
| Row | Conditions | Limit | Schematic, worst | Extracted, worst | Extracted, typical | Met |
|---|---|---|---|---|---|---|
| gain | 5 mV to 60 mV slope, every corner | at least 9.9 and at most 10.1 V/V | 9.993 (ss_hot) | 9.993 (ss_hot) | 9.995 | yes |
| bandwidth | 5 pF load, idle and 60 mV, every corner | at least 1.5 MHz | 2.367 (ss_hot) | 2.418 (ss_hot) | 3.822 / 4.756 | yes |
| bandwidth (lsa10_crossings) | sf, 1.08 V, 125 °C, idle and 60 mV | at least 1.5 MHz | 2.513 (sf_hot) | 2.562 (sf_hot) | not run | yes |
| phase_margin | idle and 60 mV, every corner | at least 50 deg | 58.73 (ff_cold) | 57.01 (ff_cold) | 63.8 / 60.14 | yes |
| gain_margin | idle and 60 mV, every corner | at least 10 dB | 13.27 (ff_cold) | 12.3 (ff_cold) | 14.37 / 13.42 | yes |
| amp_phase_margin (lsa10_amp) | drawn amplifier alone, idle and 60 mV, every corner | at least 50 deg | 58.73 (ff_cold) | 57.01 (ff_cold) | 63.8 / 60.14 | yes |
| settling | 0.6 V step to 0.1 %, both edges, every corner | at most 1.5 us | 0.5229 (ff_hot) | 0.6047 (ss_hot) | 0.5053 / 0.4779 | yes |
| offset_sigma | 40 mismatch samples, typical | at most 1.5 mV | 0.5316 (tt, sigma of 40 samples) | 0.3453 (tt, sigma of 40 samples) | 0.3453 | yes |
| mismatch_yield | 40 mismatch samples, ss at -40 °C and 125 °C | at least 0.975 | 1 (ss_cold, mean of 40 samples) | 1 (ss_cold, mean of 40 samples) | not run | yes |
| power | typical, 1.2 V, 27 °C | at most 0.8 mW | 0.2391 (tt) | 0.2391 (tt) | 0.2391 | yes |
| sense_typical | start-up, then the 3 A step, typical | at least 9.9 and at most 10.1 V/V | 9.994 (tt) | 9.994 (tt) | 9.994 | yes |
| sense | start-up, then the 3 A step, every corner | at least 9.9 and at most 10.1 V/V | 9.989 (ss_hot) | 9.989 (ss_hot) | 9.994 | yes |
| model_bandwidth | model against transistors, idle and 60 mV, every corner | at most 15 % | 1.75 (ff_cold) | 1.683 (ss_hot) | 0.3394 / 1.133 | yes |
| model_predicted_bandwidth (targets) | the model's own bandwidth, idle and 60 mV, every corner | at least 2 MHz | 2.393 (ss_hot) | 2.459 (ss_hot) | 3.835 / 4.702 | yes |
| psrr | 100 kHz, input-referred, every corner (stretch) | at least 45 dB | 64.98 (ss_hot) | 64.82 (ss_hot) | 69.49 | yes (stretch) |
| noise | 100 kHz, network included, every corner (stretch) | at most 25 nV/rtHz | 24.44 (ss_hot) | 24.44 (ss_hot) | 19.86 | yes (stretch) |
<!-- end of results -->

The model rows are judged by the model bench (below). model_bandwidth compares the model's closed-loop bandwidth with the whole front end's ac run at the same corner, and model_predicted_bandwidth holds the model's own figure to the 2 MHz design target. The second row is the project's own, kept in `signoff/lsa10.toml`, and the planted bias fault is caught on it.

Open items, misses included, are listed in `signoff/pending`, which CI prints. The crossing runs outside the locked corners (`make crossings`, kept in `crossings/results.txt`) run dc, loop and ac at nine more corners on both netlists. The first cut's miss there (1.26 MHz at sf, 125 °C and 1.08 V) is now a locked row of `signoff/lsa10_crossings.toml`.

## Model

`lsa10/model.py` writes the front end as equations: the closed-loop gain (R2/R1) T/(1 + T), the offset as the pair's and the mirror's mismatch with a small share of the later stages, referred through the noise gain, plus the network's, the bandwidth as |H(jω)| of one nodal admittance over inp, inn, n1d, n1, n2 and out with the network and the 5 pF load, and the input noise as the network's thermal noise plus the amplifier's white and flicker noise and the later stages' noise that rises above the first stage's pole. Its parameters come from block runs at the corner. The model bench of `signoff/lsa10.toml` (`python3 -m lsa10.blocks bench`) injects ac current at the amplifier's stage nodes and pins inside the front end's operating point, reads the network at its six ports and the amplifier's .noise, and builds the model. It then runs the whole front end's ac response (out over V(sensep) - V(sensen)) and prints bw_error_pct at idle and at 60 mV, with the model's own bandwidth, phase margin, gain and noise beside it. The sizing (`lsa10/nmcf.py`) takes its loop from the same model and its margins from the testbenches' own routine.

The records too long for CI are make targets whose results are committed, misses included. They run on the extracted amplifier through `model/lsa10_model.toml`, which adds the block mismatch runs and a noise sweep to the signoff configuration.

| Target | Record | What it holds |
|---|---|---|
| `make model-record` | `model/parameters_tt.toml` | the model's parameters at typical, with the runs that made them |
| `make spread` | `model/spread.toml`, `doc/spread_histograms.png` | 1000 model samples of gain and offset at each corner against 40 transistor samples of the dc testbench |
| `make noise-spectrum` | `model/noise_spectrum.toml`, `doc/noise_spectrum.png` | the model's input noise from 10 Hz to 10 MHz against a transistor .noise sweep, at tt and ss_hot |

In the committed records, all on the extracted amplifier, the model's offset sigma (`make spread`) lies 7 % to 15 % above the transistors' at the five corners (0.398 mV against 0.345 mV at tt), within the uncertainty of a 40-sample sigma, its gain sigma within 5 %, and its input noise (`make noise-spectrum`) within 4 % of the transistors' .noise from 10 Hz to 10 MHz at tt and ss_hot. The model draws the pair, the mirror and the later stages apart, while the 40 block samples that set their spreads happen to have the pair and the mirror slightly anti-correlated, which is why the model reads high. The block mismatch runs and the dc testbench draw the same device mismatch in sample k, and sample by sample the model's equations give the transistors' offset to 2 µV rms (`model/spread.toml` says so in each corner's agreement).

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), follows the model and the runs.

## Layout

lsa10_amp is drawn by `layout/lsa10_amp.tcl`, a Magic script that places the kit's device generators and wires them with explicit paths (`make layout` writes `build/layout/lsa10_amp.gds`, 229 µm by 88 µm). Cm1 and Cm2 are stacked on the left with their bottom plates on out, and a channel of Metal4 verticals carries the shared nets to the rows on the right. From the bottom these hold the output PMOS with the interdigitated stage-2 mirror and the stage-1 tail, the stage-2 pair folded into three rows in common centroid across them, the stage-1 mirror folded into two rows in common centroid with the output NMOS beside it at the same length and the two halves of the stage-2 tail at the ends, and on top the input pair in common centroid with a dummy at each end. Every NMOS row has its own substrate tie strip and every PMOS row its own n-well and ties. `make rules` measures LU.b and the wide-metal spacing rules with our own script (`lsa10/layout_rules.py`), beside the kit's DRC that signoff runs.

![lsa10_amp layout](doc/lsa10_amp_layout.png)

## Running it

The main job, the sense testbench at the typical corner with its figures and a plot (`doc/sense_tt.png`):

```
make setup sense
```

The tests:

```
make test
```

Other targets: `make layout` draws lsa10_amp into `build/layout/`, `make rules` measures our own layout rules on it, `make sizing` sizes the Miller capacitors on the typical operating point, `make crossings` reruns the crossing corners into `crossings/results.txt`, `make results` rewrites the table of results above from fresh runs (about three minutes on 8 cores), `make model-record`, `make spread` and `make noise-spectrum` rerun the model's records, and `make datasheet` rewrites the datasheet's tables and plots after `make results`.

`make test` builds the netlists and the layout first, because the rule-script tests read the drawn amplifier. CI (`.ci/run`) builds the netlists from the xschem sources and the layout from its script, runs `make test` and `make rules`, then `signoff run` on every configuration in `signoff/` (the front end, the drawn amplifier and the crossing case), and prints `signoff/pending`.

![sense testbench at typical](doc/sense_tt.png)

## Tools

- `signoff`, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the OSDI PSP models of the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- xschem with the PDK's xschemrc, for the leaf netlists.
- Magic with the PDK's magicrc, for the layout and its extraction, netgen for LVS, and KLayout for the kit's DRC. signoff drives all three.
- The klayout Python module, for our own layout rules and the layout picture.
- GNU make, Python 3.11 with numpy and pytest, and matplotlib for the plots.

## Files

| Path | Contents |
|---|---|
| `cells/xschem/` | the five leaf cells; `lsa10_rnet.sch` is written by `lsa10_rnet.py` |
| `cells/spice/` | the hand-written levels `lsa10_amp` and `lsa10` |
| `layout/` | the Magic script of lsa10_amp and the script of its picture |
| `benches/` | the ngspice testbenches and their shared bench models (`fixture.inc`) |
| `lsa10/measure.py` | the figures the testbenches print, from their waveforms |
| `lsa10/nmcf.py` | the NMCF sizing of Cm1 and Cm2 |
| `lsa10/layout_rules.py` | LU.b and wide-metal spacing, measured on the GDS |
| `lsa10/results.py` | the README's table of results |
| `lsa10/model.py` | the model's equations and its parameter records |
| `lsa10/blocks.py` | the block runs of the model bench and of the block mismatch runs |
| `lsa10/records.py` | the model's long records (`make spread`, `make noise-spectrum`, `make model-record`) |
| `lsa10/datasheet.py` | the datasheet's tables and plots (`make datasheet`) |
| `model/` | the configuration of the model's records and the records themselves |
| `datasheet/` | the configuration of the datasheet's extra testbench |
| `tests/faults/` | the planted faults, as patches |
| `sizing/` | the operating-point deck and the generated sizing record and checks (`make sizing`) |
| `crossings/` | the crossing corners and their recorded runs (`make crossings`) |
| `signoff/` | the three signoff configurations, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
