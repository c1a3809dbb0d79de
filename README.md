# lsa10

lsa10 is the low-side current-sense front end of the load-current monitor in a buck and LDO power-management chip on IHP SG13G2. It senses the voltage across a 20 mΩ shunt, amplifies it by 10 around a 0.1 V reference and drives the 5 pF sampling capacitor of the ADC, so the 0 to 60 mV shunt range becomes 0.1 V to 0.7 V at the output. It runs from 1.08 V to 1.32 V over -40 °C to 125 °C on sg13_lv MOS, rppd resistors and cap_cmim capacitors. The amplifier has three stages and is compensated by nested Miller capacitors with a feedforward transconductance stage (NMCF), so it reaches several MHz of closed-loop bandwidth with about 2 pF of compensation.

```
 sensep ── R1b ──┬── R2b ── vref (0.1 V)
                 └──────────────── inp ─┐   lsa10_amp
                                        ├── stage 1 ── n1 ──┬── stage 2 ── n2 ── MP ──┐
                 ┌──────────────── inn ─┘   (PMOS pair)     └───────────────── MN ────┼── out ── 5 pF
 sensen ── R1a ──┴── R2a ─────────────────────────────────────────────────────────────┘
                                             Cm1: n1 to out    Cm2: n2 to out
 ibias ── lsa10_bias ── vbp, vbn ──> stages 1 and 2
```

The network gives out = vref + 10 (sensep - sensen), with R1 one rppd segment and R2 ten identical ones in series. Stage 1 is a PMOS pair with its n-wells on vdd and an NMOS mirror load. Stage 2 is a non-inverting NMOS pair with a PMOS mirror load, and its output n2 drives the output PMOS. The output NMOS is driven straight from n1, which makes it both the feedforward stage and the push-pull partner of the PMOS.

## Results

Every figure below is from the schematic (the xschem leaves with estimated wire loads), from one `signoff run signoff/lsa10.toml` of this revision at the five corners of the specification (typical; ss at 1.08 V, -40 °C and 125 °C with wcs passives; ff at 1.32 V, -40 °C and 125 °C with bcs passives). Nothing is drawn or extracted yet, and the model does not exist yet. The binding rows ask for extracted figures, so none of them is signed off.

| Row | Limit | Typical | Worst corner | Met | Source, run |
|---|---|---|---|---|---|
| gain (5 to 60 mV slope) | 9.9 to 10.1 V/V | 9.993 | 9.977 (ss_hot) | yes, on the schematic | schematic, signoff run, dc |
| bandwidth into 5 pF | at least 1.5 MHz | 3.28 (idle), 5.05 (60 mV) | 1.72 (ss_hot, idle) | yes, on the schematic | schematic, signoff run, ac |
| phase margin | at least 50° | 73.9 (idle), 69.9 (60 mV) | 67.4 (ff_cold) | yes, on the schematic | schematic, signoff run, loop |
| gain margin | at least 10 dB | 16.2 (idle), 14.7 (60 mV) | 13.6 (ff_cold) | yes, on the schematic | schematic, signoff run, loop |
| settling of the 0.6 V step to 0.1 % | at most 1.5 µs | 0.29 (rising), 0.31 (falling) | 0.57 (ss_hot) | yes, on the schematic | schematic, signoff run, step |
| offset sigma, 40 samples | at most 1.5 mV | 0.89 | typical only | yes | schematic mismatch, signoff run, dc |
| mismatch yield, 40 samples | 39 of 40 | not run | 40 of 40 (ss_cold and ss_hot) | yes | schematic mismatch, signoff run, mismatch |
| supply power | at most 0.8 mW | 0.149 | typical only | yes | schematic, signoff run, power |
| sense at typical, after start-up | 9.9 to 10.1 V/V | 9.988 (both edges) | typical only | yes | schematic, signoff run, sense |
| sense at every corner | 9.9 to 10.1 V/V | 9.988 | 9.938 (ss_hot) | yes, on the schematic | schematic, signoff run, sense |
| model bandwidth against transistors | at most 15 % | none | none | not built | the model comes later |
| supply rejection at 100 kHz (stretch) | at least 45 dB | 65.1 | 55.4 (ss_hot) | yes, on the schematic | schematic, signoff run, psrr |
| input noise at 100 kHz (stretch) | at most 25 nV/√Hz | 27.6 | 36.1 (ss_hot) | no | schematic, signoff run, noise |

Open items, misses included, are listed in `signoff/pending`, which CI prints. The crossing runs outside the locked corners (`make crossings`, kept in `crossings/results.txt`) found one miss: 1.26 MHz of bandwidth at idle at sf, 125 °C and 1.08 V.

## Running it

The main job, the sense testbench at the typical corner with its figures and a plot (`doc/sense_tt.png`):

```
make setup sense
```

The tests:

```
make test
```

CI (`.ci/run`) builds the netlists from the xschem sources, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. A whole signoff run takes well under a minute on 8 cores.

![sense testbench at typical](doc/sense_tt.png)

## Tools

- `signoff`, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
- ngspice 45 with the OSDI PSP models of the IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- xschem with the PDK's xschemrc, for the leaf netlists.
- GNU make, Python 3.11 with numpy and pytest, and matplotlib for the plots.

## Files

| Path | Contents |
|---|---|
| `cells/xschem/` | the five leaf cells; `lsa10_rnet.sch` is written by `lsa10_rnet.py` |
| `cells/spice/` | the hand-written levels `lsa10_amp` and `lsa10` |
| `benches/` | the ngspice testbenches and their shared bench models (`fixture.inc`) |
| `lsa10/measure.py` | the figures the testbenches print, from their waveforms |
| `lsa10/nmcf.py` | the NMCF sizing of Cm1 and Cm2 |
| `sizing/` | the operating-point deck and the generated sizing record and checks (`make sizing`) |
| `crossings/` | the crossing corners and their recorded runs (`make crossings`) |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | design review, design notes and plots |
