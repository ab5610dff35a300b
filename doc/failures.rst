Design failures
===============

Each entry gives what failed, where it was seen, its cause and its fix. Figures are from
schematic runs at the typical corner unless the entry says otherwise.

Transient stops at the slow corner
----------------------------------

A plain inverter transient at the slow corner stopped at 0.2 ps with "timestep too small".
The PSP models need a tighter start than ngspice's defaults give. Every run now uses
``method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 gmin=1e-12`` (the configuration's
``[spice]`` options and the command benches' own decks).

Filter power at 1 pF
--------------------

The first unit inverter reached only 2.4 /V of gm/I at mid-supply (2.7 /V at vgn 1.3 V),
against the 3.5 /V of the plan's budget. With 1 pF nodes the core drew 1.66 mA, 5.5 mW
from 3.3 V. The node capacitance was lowered to 0.75 pF and the unit cell set at
vgn 1.3 V, which brought the core to about 1.2 mA. The noise cost is about 1.2 dB of
dynamic range.

Full-Q oscillation latched below the threshold
----------------------------------------------

With T3 built as a scaled copy of T1, the full-Q oscillation reached 1.04 V, ran 6.6%
below the .ac peak and did not decay when q_code stepped to 11 codes below the threshold
(decay 2.6 dB). The cause is the plan's R1 case: node 1 swings 1.87 times node 2, and the
triode-degenerated inverter compresses with swing, so T1 lost more gain than T3 and Q rose
with level. Lowering an inverter's input overdrive does not make it compress first here:
describing-function runs showed a wide-input cell expanding slightly up to 0.5 V. T1 and
T2 were therefore given three-times inputs (expanding) and T3 kept the unit cell
(compressing). The full-Q amplitude fell to 531 mV, the counted frequency came within
0.87% of the .ac peak and the oscillation decays after the step (63 dB between 2 and 5 us).

Ring-down hidden by the mixer noise
-----------------------------------

After the fix above the ring-down still read 0 dB, because the oscillation had decayed to
the mixer noise floor (about 3 mV) within 2 us of the step, and both amplitudes were noise.
The oscillation bench now stops the mixer noise at the Q step. The noise is needed only to
start the oscillation.
