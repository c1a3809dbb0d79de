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
point. The model leaves out the stage-1 mirror pole (about 1 pF on n1d against 0.25 mS) and reads
gm at idle only. At Cm1 = 1.25 pF and Cm2 = 0.90 pF the model and the transistors agree within a few
degrees, so ``make sizing`` now asks the model for 70° and 20 dB. The transistors give 69.9° to
73.9° and 14.7 dB to 16.2 dB at typical. Adding the mirror pole to the model is left for the model
work.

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
locked corners do not reach this crossing, and it is listed in ``signoff/pending`` until the
corners are closed.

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
