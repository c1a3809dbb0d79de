lsa10 design notes
==================

These are the design failures met while building lsa10, each with its cause and its fix. Figures
are from the schematic at the typical corner unless a note says otherwise. They come from
``signoff sim`` runs of the testbench named, or from the sizing operating point (``make sizing``).
The notes up to "Testbench slips" belong to the first cut. The later ones belong to the re-sizing
for the corners and to the drawn amplifier, and those that quote the first cut's figures say so.

Stage-2 tail bias left floating
-------------------------------

The first bias cell put the bench current into an NMOS diode on ``ibias`` and never connected
``vbn``, so the stage-2 tail gate floated. Because ``ibias`` and ``vbn`` are separate ports, the
fix is a 10 µm long rppd (about 2.6 kΩ) from the diode to ``vbn``. No dc current flows in it, and
with the NMOS gates on ``vbn`` it filters the bench current's noise.

Pair drain at the edge of saturation
------------------------------------

With the stage-1 mirror at L = 2 µm and 8 µm wide, n1 sat at 0.41 V and left the PMOS pair 0.16 V
from source to drain, just its saturation voltage. The pair's output conductance rose to 19.5 µS
and the loop gain at idle was 37 dB. The mirror was widened so that n1 fell to 0.27 V, which
balanced the pair and tail margins.

Gain 0.8 % low with a long R2
-----------------------------

With R2 drawn as one rppd ten times as long as R1, the gain came out 9.923. The head resistance of
rppd does not scale with length, so the ratio was 9.94 instead of 10. R2 is now ten segments
identical to R1, and the gain is 9.993.

Offset and noise from the mirror
--------------------------------

With the mirror at 2 µm by 32 µm, gm3 was 1.4 times gm1. The offset sigma was 1.34 mV over 40
samples against a limit of 1.5 mV, and the mirror gave half of the 30.4 nV/√Hz of input noise at
100 kHz. The mirror is now 4 µm by 16 µm, the same area in stronger inversion, and the output NMOS
followed it to 4 µm by 28 µm to keep the 1.75 ratio and its gate area. gm3/gm1 fell to 0.92, the
offset sigma to 0.89 mV and the noise to 27.6 nV/√Hz. n1 rose to 0.40 V, which took the stage-2
tail margin from 11 mV to 107 mV and left 110 mV of pair margin.

Bias copy 39 % high
-------------------

MB2 copies the bench current into the PMOS diode with its drain near 0.6 V, against 0.22 V on the
MB1 diode. In weak inversion at L = 1 µm this Vds difference alone raises the copy from 10 µA to
13.9 µA, so the stage-1 tail carries 55 µA instead of the planned 40 µA and M3 28 µA. Doubling the
length of MB1, MB2 and M7 only brought the copy to 13.4 µA, so the first cut keeps L = 1 µm and its
real currents. Power is 0.149 mW against 0.8 mW, and the higher gm1 helps offset and noise. The
copy also moves with the supply through the drain voltage of MB2. A cascode on MB2
would remove it.

Sizing model optimistic on gain margin
--------------------------------------

At the default targets (62° and 10 dB) the sizing on the three-node loop chose Cm1 = 0.55 pF and
Cm2 = 0.20 pF. The transistors then gave 55.4° and only 5.5 dB of gain margin at one operating
point. The model left out the stage-1 mirror pole (about 1 pF on n1d against 0.25 mS) and read
gm at idle only. At Cm1 = 1.25 pF and Cm2 = 0.90 pF the model and the transistors agreed within a
few degrees, so the sizing was asked for 70° and 20 dB. The transistors gave 69.9° to 73.9° and
14.7 dB to 16.2 dB at typical.

Loop gain from the two injections
---------------------------------

The first loop-gain formula, taken from memory, gave |T| = 0.51 on an ideal loop whose return
ratio is 47.6. We derived it again from the voltage and current return ratios, Tv = -v(x)/v(y)
and Ti = -i(probe)/(i(probe) + 1), combined as T = (Tv Ti - 1)/(Tv + Ti + 2), and checked it on
that ideal loop before it went into the loop and mismatch testbenches. The loop testbench now
agrees with the ac testbench within 0.1 % on the closed-loop bandwidth.

Low loop gain at idle
---------------------

At idle the output NMOS is in triode and the loop gain is only 40 dB at typical, against 62 dB at
60 mV and the 75 dB that the plan budgeted. The gain rows are met (9.977 at ss_hot for the dc
slope, 9.938 for the sense figure at ss_hot, against 9.9), but with little margin at hot corners.
No fix is in the first cut.

Bandwidth at sf_hot
-------------------

The crossing runs gave 1.26 MHz of closed-loop bandwidth at idle at sf, 125 °C and 1.08 V, below
the specification's 1.5 MHz. Slow NMOS, heat and the triode output NMOS all lower gmf2 there. The
locked corners do not reach this crossing, so it was listed in ``signoff/pending`` until the
corners were closed. It is now the locked row of ``signoff/lsa10_crossings.toml``, met at
2.56 MHz on the extracted amplifier.

Testbench slips
---------------

- ngspice's ``meas`` does not work on a noise analysis, so the noise testbench runs ``.noise`` at
  the single frequency of 100 kHz and prints that point.
- Inside ``.control``, ``vdd`` names the node voltage vector, not the parameter. The first power
  testbench printed a whole vector. Power is now the average of the supply voltage times its
  current.
- A vector from an earlier analysis must be named with its plot (``{$plot}.name``) once a later
  analysis has run. The mismatch and loop testbenches keep the plot's name in a variable.
- xschem comments out the top cell's ``.subckt`` lines. The Makefile restores them, so that plain
  decks (the sizing operating point) can include the netlists.
- The model bench first read a log as failed only on error lines without "warning". ngspice reports
  an element line it drops ("is not a valid ... line, ignored") as a warning and a misspelt control
  command as "no such command", and exits 0, so such a deck passed. The tests of
  ``lsa10/blocks.py`` caught it, and both are now fatal.
- The same check then also took "singular matrix" as fatal, and the model bench failed at ss_cold
  on the schematic amplifier, where ngspice prints that warning before gmin stepping converges
  (the ac testbench logs the same line). The warning is no longer fatal; a run that does not
  converge still ends in an error line or a missing result file.
- A noise analysis run after six ac analyses is not plot noise1, so the model bench runs the
  amplifier's ``.noise`` first.

Loop gain at idle and the headroom chain
----------------------------------------

At idle the output sits at 0.1 V and the output NMOS, in moderate inversion with a saturation
voltage of 0.2 V to 0.28 V, was deep in triode in the first cut. Its conductance (145 µS to
195 µS) took the output stage's gain at idle down to 6 dB to 11 dB, and the loop gain at 10 Hz to
18.5 dB at sf_hot. The re-sizing went through these attempts, each run on the parametric schematic
at the five locked corners, the nine crossings and tt at both supply ends (a scratch sweep, not
committed).

1. The trial of the review (stage-1 mirror and output NMOS three times wider, stage-2 pair at
   4 µm by 160 µm) raised the idle loop gain to 39 dB to 56 dB, but left 57.6 dB at 60 mV at
   ff_hot_lowv, 52.5° of phase margin at ff_hot, 42 mV of tail margin at ss_cold and
   gm3/gm1 = 1.37, which costs offset and noise.
2. The stage-1 gain stayed near 26 dB whatever the pair's length. The mirror's output conductance
   (10.8 µS against the pair's 3.4 µS at tt) dominates it, because the mirror drain sits at the
   diode voltage, twice its saturation voltage. A longer pair (1.5 µm to 4 µm) only lowered gm1 and
   the bandwidth (1.57 MHz at ss_hot). A much wider pair (96 µm to 192 µm at 1 µm) raised gm1 but
   took the pair margin at sf_hot to -3 mV and -37 mV, because its source follows its lower Vsg.
3. The stage-1 tail at 60 µA with the pair widened with it (same inversion, so the same Vsg), n1
   lowered to 0.31 V by a wider mirror, and a 4 µm by 300 µm stage-2 pair in deep weak inversion
   to keep the tail margin. Every design target below was met on the schematic, but the gain
   margin of the extracted amplifier was 11.4 dB and the noise stretch row was missed hot.
4. The stage-1 tail at 100 µA, with the pair (140 µm), the mirror (86.4 µm) and the output NMOS
   (124.8 µm) scaled with it and the Miller capacitors sized again. This is the present circuit.

The price is gate capacitance on n1 and n1d (5.7 pF and 6.4 pF at tt, from ``make sizing``),
which Cm1 = 3.6 pF and Cm2 = 1.3 pF absorb, and power, which rose from 0.149 mW to 0.239 mW.

Noise at 100 kHz is thermal
---------------------------

In attempt 3 above, with gm1 at 0.3 mS, the stage-1 pair gave 16.5 nV/√Hz at the amplifier's
input (12.2 of it thermal) and the mirror 10.5 (8.8 thermal), read from the devices' noise
densities at the typical operating point of the schematic (a scratch run, not committed). A mirror with 1.5 and 2.2 times the area moved the total
by only 0.3 nV/√Hz to 0.5 nV/√Hz and cost 5° of phase margin through the n1 capacitance. The
noise stretch row took three attempts:

1. The first cut, 55 µA in the stage-1 tail: 27.6 nV/√Hz at tt and 36.1 at ss_hot.
2. 60 µA with the pair in moderate inversion: 23.1 at tt, 28.5 at ss_hot on the extracted
   amplifier, because the thermal noise grows with temperature and gm1 falls.
3. 100 µA: 19.9 at tt and 24.4 at ss_hot, extracted. The row is now met at every corner.

Bias copy
---------

MB1, MB2 and M7 moved from 1 µm to 4 µm, which alone brought the copy into the PMOS diode from
1.14 to 1.66 down to 1.01 to 1.13 over the corners in the scratch sweep of the schematic. The rest is the drain voltage of MB2, which
follows vbp and the supply. An rppd of 1 µm by 80 µm (about 21 kΩ) now sits between vbp and the
drain of MB2, so that it drops 0.2 V at 10 µA and MB2 sees close to the diode's own drain voltage.
The dc testbench prints the copy (``bias_copy``, design ratio 1): 0.947 at ss_cold to 1.098 at
ff_cold and ff_hot. The stage-2 tail M7 also copies MB1 but has only V(s2) = 0.12 V to 0.19 V on
its drain, so in the scratch sweep it ran 4 % to 11 % below its design ratio, the most at
ss_cold. No row depends on it beyond a little gm2.

Sizing model against the mirror pole
------------------------------------

With several pF on n1d the stage-1 mirror pole sits near 15 MHz, and the first three-node loop of
``lsa10.nmcf`` left it out. In attempt 3, at the first cut's targets (70° and 20 dB), the sizing
chose Cm1 = 1.75 pF and Cm2 = 0.55 pF, which gave only 9.65 dB of gain margin at ss with bcs
passives in the scratch sweep. The sizing was then asked for 68° and 28 dB, and its record
(Cm1 = 3.6 pF, Cm2 = 1.3 pF) gives 12.3 dB on the extracted amplifier.

The sizing now takes its loop from the model (``model.ideal_loop_gain``, with n1d and gm4 read
from the operating point) and its margins from the testbenches' own routine. The mirror pole
explains only about 4.5 dB of the gap. At the drawn pair the sizing's loop reads 68.7° and
23.7 dB, while the extracted amplifier gives 63.8° and 14.4 dB at typical (``make results``).
One-off evaluations of the model with its parameters from the extracted amplifier
(``model/parameters_tt.toml``, not committed as runs) account for the rest: the stage-2
input transcapacitance c_s2 (0.72 pF) costs about 5 dB, c_gd4 a little more, and the network and
input pins bring the loop to 63.5° and 14.8 dB, as on the transistors. The sizing has no reading
of these, so ``make sizing`` asks for 68.5° and 23.6 dB, the ideal-input loop's reading of the
drawn pair. These remain targets of the sizing loop, not of the transistors, and must be set again
from the transistor runs when the circuit changes. The script's default targets (62° and 10 dB)
would choose Cm1 = 1.35 pF and Cm2 = 0.20 pF, which the full model with the typical record puts at
53.5° and 5.4 dB at idle (a one-off evaluation, not committed).

The model
---------

``lsa10/model.py`` writes the front end as one nodal admittance over inp, inn, n1d, n1, n2 and out.
Its symbols (gm1, gm3, gm4, go1, gm2, go2, gmf2, gml, gol, the node capacitances, Cm1, Cm2, c_gd4,
c_s2, c_tail) are entries of the small-signal admittance of the drawn amplifier. The model bench
(``python3 -m lsa10.blocks bench``) reads them by injecting 1 A of ac current at n1d, n1, n2 and out
and 1 V at each pin, with the amplifier held at the front end's operating point through 1 GH chokes,
and inverts the resulting impedance matrix. The injections use net names, so they work on the
extracted netlist, where the devices are renumbered. Conductances are read at 10 Hz and
capacitances at 1 MHz. The network is read the same way at its six ports.

A first model with only the node capacitances, the Miller capacitors and the transconductances was
8.7 % low on bandwidth at typical idle (a scratch prototype of the model bench on the extracted
amplifier at tt, not committed). Two couplings made the difference there: the stage-2 pair's input
transcapacitance c_s2 (+10 %) and the network's own capacitance (+1.6 %). With them the model is
within 0.34 % at typical idle and within 1.68 % at every corner and both operating points on the
extracted amplifier (``make results`` of this revision, the model row of ``signoff/lsa10.toml``);
with the schematic amplifier the worst is 1.75 % at ff_cold.

The input noise is the network's thermal noise, 8kT R1 (1 + R1/R2), plus the amplifier's own noise
from the block's .noise times the noise gain over the signal gain. The amplifier's noise was first
fitted as a white and a flicker term between 10 Hz and 1 MHz, and ``make noise-spectrum`` then
showed the model within 1 % of the transistors' .noise up to 1 MHz at tt and ss_hot, but 5 % and
9 % low at 3 MHz and 27 % and 35 % low at 10 MHz. Above the first stage's pole the later stages'
noise is divided by a falling gain, so the amplifier's input noise rises with frequency (16.2 nV/√Hz
at 10 MHz against 10.5 at 1 MHz at typical). A third term proportional to frequency, fitted with
the others up to 10 MHz, brings the model within 4 % of the transistors at every compared point
from 10 Hz to 10 MHz at both corners. At typical the fit gives 10.1 nV/√Hz white, a flicker corner
near 77 kHz and 1.4 nV/√Hz of the rising term at 1 MHz.

Offset and gain spread come from three block mismatch runs (``block_mismatch`` in
``model/lsa10_model.toml``): the amplifier closed by ideal 5 kΩ and 50 kΩ resistors, the network
behind an ideal amplifier, and stage 1 with n1 and n1d held by sources. With both nodes at 0 V the
mirror is off and the sources carry the pair's own currents, and at the mirror's operating voltage
they carry the pair's less the mirror's, so each sample gives the pair's and the mirror's gate
mismatch apart. The model's amplifier offset is then dv_pair + (gm_mirror/gm1) dv_mirror plus a
small share of the later stages (the rest of the closed amplifier's offset, 0.05 mV sigma at tt).
At tt the pair gives 0.185 mV of sigma and the mirror 0.294 mV through gm_mirror/gm1 = 1.00, so the
mirror, not the pair, sets most of the offset. Every deck places the blocks in the same order as
the dc testbench, so sample k draws the same device mismatch in all of them, and sample by sample
the model's equations give the transistors' offset to 2 µV rms.

``make spread`` draws the pair, the mirror, the later stages and the network apart, as devices
whose errors do not track. Its 1000 samples give an offset sigma 7 % to 15 % above the 40
transistor samples of the dc testbench on the extracted amplifier at the five corners (0.398 mV against 0.345 mV at tt), inside twice the 11 %
uncertainty of a 40-sample sigma. The 40 block samples have the pair and the mirror anti-correlated
by chance (-0.19 at tt), and because every corner uses the same seeds the model reads high at each
of them. The gain sigma agrees within 5 % at every corner, since the network's ratio sets it.

Design targets for the corners
------------------------------

These targets are tighter than the specification's rows and are held on the schematic at the five
locked corners and the nine crossings, at idle and at 60 mV. The figures come from ``make
results`` at the locked corners (``signoff sim --schematic`` of each bench for the schematic, and
``signoff run`` for the extracted amplifier) and from ``make crossings`` at the crossings, on the
present circuit. The worst of the two sets is given.

.. list-table::
   :header-rows: 1

   * - Target
     - Schematic, worst
     - Extracted, worst
     - Met
   * - closed-loop bandwidth at least 2.0 MHz
     - 2.37 MHz, ss_hot idle
     - 2.42 MHz, ss_hot idle
     - yes
   * - phase margin at least 55°
     - 58.7°, ff_cold 60 mV
     - 57.0°, ff_cold 60 mV
     - yes
   * - gain margin at least 12 dB
     - 13.27 dB, ff_cold 60 mV
     - 12.30 dB, ff_cold 60 mV
     - yes
   * - loop gain at 10 Hz, at least 40 dB at idle
     - 40.16 dB, sf_hot
     - 40.16 dB, sf_hot
     - yes
   * - loop gain at 10 Hz, at least 60 dB at 60 mV
     - 60.58 dB, ff_hot_lowv
     - 60.58 dB, ff_hot_lowv
     - yes
   * - pair and tail margins at least 50 mV
     - 52.5 mV tail, fs_cold; 64.7 mV pair, sf_hot
     - the same (dc does not see the capacitances)
     - yes
   * - settling at most 1.0 µs
     - 0.523 µs, ff_hot
     - 0.605 µs, ss_hot
     - yes
   * - bias copy within 10 % of its ratio
     - 0.947 (ss_cold) to 1.098 (ff)
     - the same
     - yes
   * - supply power at most 0.4 mW at tt
     - 0.239 mW
     - 0.239 mW
     - yes
   * - noise stretch row met at tt
     - 19.9 nV/√Hz (24.4 at ss_hot)
     - 19.9 nV/√Hz (24.4 at ss_hot)
     - yes

Spread of 200 samples at typical
--------------------------------

One run of the dc testbench with 200 fixed-seed mismatch samples at tt, outside CI
(``signoff sim signoff/lsa10.toml dc --corner tt --samples 200``, about a minute on 8 cores), gave
on the extracted amplifier a gain of 9.9276 V/V to 10.046 V/V with a sigma of 0.0175 V/V (3 sigma
is 0.53 % of 10) and an offset of -1.40 mV to +1.20 mV with a sigma of 0.394 mV. The same run with
``--schematic`` gave 9.9484 V/V to 10.071 V/V (sigma 0.0185 V/V) and -1.21 mV to +1.38 mV (sigma
0.467 mV). The 40-sample row gives 0.345 mV extracted. Magic extracts every finger as a device of
its own, and the schematic draws one mismatch for a whole multi-finger device, so we checked whether
that explains the difference. Two diode-connected devices at 50 µA with the kit's mismatch library,
40 seeds (a scratch run, not committed): the pair device (140/1.5 µm) gives a ΔVgs sigma of
0.172 mV as one 20-finger instance and 0.252 mV as twenty single-finger instances, and the mirror
device (86.4/4 µm) 0.218 mV and 0.302 mV. Split fingers spread more, not less, so the per-finger
extraction did not explain why the extracted offset spread was the smaller one. The controlled run
under "Offset spread, schematic against extracted" below settles it.

Planted fault for the model
---------------------------

The second circuit fault draws the bias PMOS diode MB3 with two fingers, so that the stage-1 tail
copies half its current. A goal on the model's bandwidth cannot catch a fault, because signoff takes
faults only on checks, and the specification's 1.5 MHz would not catch this one either: with the
tail at 50 µA the model still predicts 1.66 MHz at ss_hot idle in the faults check of
``signoff run``, and the reference ac run of the same bench gives 1.64 MHz. The
fault is therefore aimed at a row of our own, model_predicted_bandwidth in ``signoff/lsa10.toml``,
which holds the model's bandwidth to the 2 MHz design target. The healthy design gives 2.46 MHz
there on the extracted amplifier.
