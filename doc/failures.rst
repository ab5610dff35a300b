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
dynamic range. The unit cell finally chosen (three-times inputs, see below) has only 1.6 to
2.0 /V of gm/I near vgn 1.3 V (``make sizing``), and the whole channel draws 4.94 mW at tt
(ook_weak).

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
That fix was later replaced, see the next entries.

Ring-down hidden by the mixer noise
-----------------------------------

After the fix above the ring-down still read 0 dB, because the oscillation had decayed to
the mixer noise floor (about 3 mV) within 2 us of the step, and both amplitudes were noise.
The oscillation bench now stops the mixer noise at the Q step. The noise is needed only to
start the oscillation.

T3 made of another cell did not track T1
----------------------------------------

The review of the changes showed that with T3 built from a different cell than T1 and T2,
gm3/gm1 moved with F code and supply. The Q threshold moved about 10 Q codes an F code, and
at several corners the core did not oscillate at q_code 127, so the logic's start would time
out. Every transconductor is now the same unit cell (three-times inputs), scaled in width.

Node 1 clamp shifted the oscillation's frequency
------------------------------------------------

With alike cells, a pair of PMOS diodes across node 1 was tried as the amplitude limit. The
oscillation decayed after the Q step (89 dB) but ran 6.0% above the .ac peak, because the
clamp's conductance adds to T1's, and gm1 sets f0 as well as the losses. Without any limit the
oscillation reached 830 mV and ran 2.2% low, where T1 and T2 start to compress. The limit is
now a class-A pair in T3's sense, which does not enter f0. With a 30% share of T3 the
oscillation settles at 530 mV and counts within 1.5% of the .ac peak (oscillation, schematic,
tt).

Limiter pair biased straight from the F DAC
-------------------------------------------

The limiter pair's first tail was a single NMOS on vgn_f in saturation, so its gm grew as
(vgn - VT) while the cells' gm grows about twice as fast over the F range. The Q threshold went
from 0 at F code 8 to above 127 at F code 119. The tail is now the N half of a 0.35 unit
cell, which follows the cells' current.

Vernier share did not track the F code
--------------------------------------

With the Q DAC on the same range as the F DAC, the vernier kept about 60% of its mid-code gm
at code 0, so about 1 gm1 of T3 did not follow the F code. The Q DAC's offset resistor was
cut (loffset 119.6u), which starts the vernier near cut-off, and the vernier was resized to
1.18 units for Q 20 at 11 codes below the threshold. The threshold still moves about 1.2 Q
codes an F code (q_tracking, schematic, tt: 0, 23, 65, 97 and 123 at F codes 8, 36, 64, 92
and 119), so the rows q_threshold_low and q_threshold_high stay open.

Threshold found by straight-line extrapolation
----------------------------------------------

The first trim fitted a line through 1/Q at codes with Q below 12 and put the threshold
about 10 codes low, because the vernier's step is not uniform. The benches now take the
threshold as the lowest code whose .ac poles lie in the right half-plane, from the sign of
the phase slope at the peak, as the logic's Q descent would find it.

vgp replica unlike the filter's cells
-------------------------------------

The code DAC's vgp replica had its input device twice its tail, the reverse of the filter's
cells. f0 at a fixed code fell from 24.3 to 16.3 MHz as vdd rose from 3.0 to 3.6 V, and the F
step was 1.6% of f0. The replica is now a one-sixth copy of the unit cell, and the LSB was
cut from 4.7 mV to 1.6 mV (0.6% of f0 at 20 MHz).

Power close to the limit
------------------------

The first whole-channel run drew 5.88 mW at tt against 6 mW. The common-mode quads were
doubled in length (half the current) and the gain stage's tails cut from 50 to 40 uA a side,
with its loads raised to keep the gain. The filter slice fell from 5.18 to 4.73 mW.

Logic counted two rising edges for each clock edge
--------------------------------------------------

In the first whole-channel start-up run the logic's start wait lasted 83 reference cycles
instead of 148, and each coarse trial 18 instead of 36. The adc_bridge passes through the
unknown state between its thresholds, and Verilog takes both 0 to X and X to 1 as rising
edges, so the logic ran at twice the reference rate. The coarse search still landed within
2 codes, because the limiter's edges were doubled as well. The d_cosim wrapper now reads an
unknown input as low, and a short ngspice run put the first coarse trial at 22.4 us after a
reset released at 1 us, as 148 cycles and the synchronisers give.

Full-Q count at slow with a weak limiter
----------------------------------------

With limiter devices of 11 um, the full-Q oscillation at slow settled at 495 mV and counted
4.2% below the .ac peak, because T1 and T2 compress earlier at 3.0 V. The limiter devices
were doubled to 22 um, which halves their overdrive and limits the oscillation at a lower
swing. The count error is now 0.54%, 1.26% and 0.73% at tt, slow and fast (oscillation).

Limiter lowers the 1% THD level
-------------------------------

The limiter pair that holds the full-Q oscillation also compresses a Q 20 signal early. The
ook_strong THD search gives 1% THD at 98 mV rms of differential output for 1.07 mV rms of
noise, about 39 dB against the 42 dB of the dynamic range row (schematic, tt). The dynamic
range bench is not built yet, and the row stays in the pending list with this figure.

Q above 28 at the fast corner
-----------------------------

At fast the Q threshold sits at code 29, where the vernier is close to its cut-off and its
step is small, so backing off 11 codes leaves Q at 30.5. ook_weak reads the first 0 after a
1 as 1, and ook_strong the last. Both rows are met at tt and slow and stay pending for fast.
