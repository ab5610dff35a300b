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
swing. The count error was then 0.54%, 1.26% and 0.73% at tt, slow and fast (oscillation,
first cut). The limiter pair has since been replaced by the clamp.

Limiter lowers the 1% THD level
-------------------------------

The limiter pair that holds the full-Q oscillation also compresses a Q 20 signal early. The
ook_strong THD search gives 1% THD at 98 mV rms of differential output for 1.07 mV rms of
noise, about 39 dB against the 42 dB of the dynamic range row (schematic, tt). The limiter
pair was later replaced by an amplitude clamp that carries no current at rest, see the note
on the full-Q count with the receive clamp.

Q above 28 at the fast corner
-----------------------------

At fast the Q threshold sits at code 29, where the vernier is close to its cut-off and its
step is small, so backing off 11 codes leaves Q at 30.5. ook_weak reads the first 0 after a
1 as 1, and ook_strong the last. The Q DAC now divides the F overdrive above a knee replica,
and the threshold sits at codes 47 to 65 at every corner (q_tracking, extracted core).

f0 falls with the supply
------------------------

At F code 64 the first cut's .ac peak was 24.4, 19.3 and 13.9 MHz at 3.0, 3.3 and 3.6 V
(tt). The tails of the cells are in triode, and the vgp replica set the cells' trip point at
vdd/2, so a higher vdd raised every node. The tails' Vds rose with it and their conductance,
beta (Vgs - VT - Vds), fell. Holding the trip point at 1.5 V made it worse (24.4, 15.5 and
13.0 MHz), while an ideal fixed cell rail gave 19.0, 19.25 and 19.5 MHz. The cells, both
DACs' replicas and the clamp now run from a regulated rail, vddf, whose reference is a
replica of one cell at the unit density.

Bias mirror out of saturation at 3.0 V
--------------------------------------

bias_gen's 4u/4u PMOS outputs left saturation when they fed the rail's reference stack,
whose top sits near 2.5 V, so the fast corner's vddf moved 100 mV with the supply. The rail
takes its reference current through an NMOS mirror and mirrors it again on 20u/2u PMOS
devices with 0.2 V of overdrive.

Slow operating point
--------------------

With the rail in place, the operating point at slow took minutes or failed. Every slice and
channel deck gives ngspice a first guess for the rail and the pass gate
(``.nodeset v(vddf)=2.4 v(xrail.gate)=1.9``).

Rail rang at 10 MHz
-------------------

The loops bench found 7 to 10 degrees of phase margin in the rail's loop (tt), and a 100 mV
step of vdd rang for 0.5 us at 10 MHz. The 2 pF compensation capacitor went from the pass
gate to vdd, which leaves the rail's own pole (20 pF over the nearly constant current of the
cells) below the crossover. Taken from the pass gate to vddf it splits the poles, and the
margin is 66.7, 69.0 and 64.8 degrees at tt, slow and fast (loops, schematic).

Full-Q count 15% low with the receive clamp
-------------------------------------------

With the 60 uA clamp at 0.2 V above the trip point, the full-Q oscillation settled at
870 mV differential and the limiter counted 16.99 MHz against a 20.01 MHz .ac peak (tt,
schematic). The cells compress at that swing. A stronger clamp lowers the amplitude, but the
same curve then acts on the receive signal and costs dynamic range (three attempts, tt,
schematic):

.. list-table::
   :header-rows: 1

   * - clamp
     - count error
     - Q threshold
     - dynamic range
   * - 60 uA, 0.2 V above the trip point
     - 15.2%
     - 65
     - 46.7 dB
   * - 120 uA, 0.15 V
     - 2.33%
     - 67
     - 42.4 dB
   * - 180 uA, 0.15 V
     - 1.14%
     - 73
     - 40.9 dB
   * - 120 uA, 0.1 V
     - 0.29%
     - 87
     - 39.3 dB

A sink raised with the follower scaled alongside (the clamp's node held) left the amplitude
at 656 to 687 mV and the error at 8%. The clamp now keeps its receive setting, and the logic
adds to its sink only while the Q code is 127, through a new output, clamp_en. With 300 uA
more the count error was 1.34%, 0.37% and 0.36% at tt, slow and fast (oscillation,
schematic, three-quarter-unit vernier). With the one-unit vernier the full-Q excess is
larger, 300 uA gave 3.22% at tt, and 540 uA gives 0.77% at tt and 0.47% at fast
(oscillation, extracted core).

Shared DAC subcircuits not found
--------------------------------

The Q DAC used the LSB segments, the selector and the vgp replica from the F DAC's file, and
the sign-off tool reads each cell's schematic on its own, so every Q DAC bench stopped. Each
shared subcircuit now has a file of its own and is listed as a cell.

Singular-matrix warnings on the extracted core
----------------------------------------------

On the extracted core, ngspice prints singular-matrix warnings at the fast corner during
gmin stepping, on the nodes between the input bias resistor's 25 um segments, and then
converges. The benches stopped on the warning. They now stop on messages that end a run
(aborted simulation, timestep too small, no convergence, errors), and every result file is
still read and checked.

Wire load underestimated
------------------------

The schematic's core carried 15 fF of wire load a node. The extraction gives 79 to 88 fF on
n1p, n1n, outp and outn and 107 fF on the clamp's node, about 11% of the 0.75 pF nodes, so
f0 at a given code falls by about 5%. The F range still reaches 15.5 to 30.9 MHz over codes
8 to 119 (core_span, extracted).

Extracted threshold 40 codes above the schematic
------------------------------------------------

The first extracted core put the Q threshold at codes 85 to 94 at slow, where the schematic
gave 52, and at F code 92 with Q code 127 the .ac operating point latched. The layout script
had split each device into fingers by height, so the triode tails of T1, T3 main and the
vernier were drawn in fingers of 1.5, 2.06 and 1.08 um. At ss, -40 C a 0.9 um long
sg13_hv_nmos in triode carries 33.7, 31.8, 28.2 and 26.1 uA/um at 1.08, 1.5, 2.06 and 3 um
of width, so gm3/gm1 left the ratio of the cells' widths. Every inverter is now drawn in
quarter-unit fingers (ng = 4k in the schematic as well), the widths in units are multiples
of 0.25, and the extracted threshold is 53 to 54 (tt), 47 to 48 (slow) and 64 to 65 (fast)
over F codes 8 to 119 (q_tracking).

Channel operating point at slow
-------------------------------

With the clamp's mode switch and the extracted core, the whole channel's operating point at
slow failed dynamic gmin, true gmin and source stepping. A 1 Tohm shunt on every node
(``.option rshunt=1e12``, in the channel decks only) lets it converge. It leaks 1 pA a volt,
far below the smallest bias current.

Strong burst read late at tt
----------------------------

With the vernier at three quarters of a unit, Q at the backed-off code was 22.3, 22.8 and
23.8 at tt, slow and fast (extracted core), and ook_strong at tt read the 0 after each of two
bursts as 1. data fell 2.37 to 2.95 us after a strong burst ended, against the bench's sample
2.5 us into the bit, because the filter rings down with the small-signal Q from the strong
level before the detector discharges. The vernier is now one unit, so eleven codes below the
threshold take a third more gm3 away.

Slicer threshold inside the noise
---------------------------------

With the one-unit vernier (Q 19.3, 20.6 and 19.4), ook_strong still read the last 0 as 1 at
tt and slow and missed two bits at fast (CI run, extracted core). A rerun of the tt deck that
kept the internal nodes showed the filter ringing down with the expected 0.31 us time
constant and the rail, both DACs and the clamp steady to 1 mV. The first two bursts released
data 2.04 and 2.16 us after they ended. After the third the envelope fell below vth 2.10 us
after the burst, and data fell only at 2.67 us, because the mixer's noise alone lifted the
envelope to 16.9 mV and the slicer's trip while data is high lies about 4 mV under vth
(15 mV). Slice runs with the detector and slicer at each corner, weak burst and noise only,
put the no-signal envelope's peaks at 13.2, 15.5 and 18.9 mV (slow, tt, fast) and the weak
burst's lowest envelope at 30.9, 31.1 and 58.4 mV. At 15 mV the threshold lay inside the
noise at fast. The benches now set vth to 25 mV, which trips at 21 mV while data is high,
above the noise peaks and under the weak burst's dips. The README gives the same setting.

Rail out of regulation at ss, 85 C, 3.0 V
-----------------------------------------

The crossing ss, 85 C with bcs passives puts the rail's reference top at 2.80 V at vdd 3.0 V
and 2.96 V at 3.6 V. The error amplifier's NMOS pair then had its gates within 0.2 V of vdd and
its drains about one PMOS Vsg below it, so the pair left saturation, vddf settled at 2.71 V
under its reference, and the .ac peak at the codes trimmed at 3.3 V moved from 19.95 to
25.6 MHz with its poles in the right half-plane (supply 30.3%). At 3.3 V the count-time clamp
sink (540 uA) pulled vddf 81 mV down while the logic counted, and the full-Q oscillation
counted 22.77 MHz against a 19.95 MHz .ac peak (osc_count 14.1%). Both from the crossings CI
run, extracted core.

Two repairs were run, each a crossings run of the extracted core at ss_hot_bcs, and the
operating point then shows why the row stays open:

1. Matched NMOS followers now shift both amplifier inputs down a Vgs, so the pair stays
   saturated and the pass gate can swing down to about 0.6 V. vddf holds its reference
   within 5 mV at 3.0 V. osc_count fell to 0.38% (met) and supply_f0_shift to 13.2%.
2. The reference stack's feed mirror, 20u/2u at 10 uA, was in triode with 0.2 V across it.
   At 200u/2u it runs in weak inversion and the top rose from 2.80 to 2.88 V at 3.0 V.
   supply_f0_shift fell to 9.05%.
3. The operating point at 3.0 V gives the remaining cause. The cells' replica needs 2.97 V at this corner
   (Vgs, Vsg and the tails' share, which the constant-gm bias raises at hot and bcs), which
   leaves 30 mV for the feed and the pass device. No feed or pass device works in 30 mV, so
   the row stays open with its best figure, 9.05%. A lower tails' share would move every
   cell's operating point and is a change of the filter's bias plan.
4. That change was then tried on the supply bench alone: the reference stack's Rlow and
   Rhigh1 each 5 kohm shorter (l 67u to 57u and 28.3u to 18.3u), so the tails share about
   0.6 V in place of 0.7 V at tt while vmid stays mid-stack and vclamp stays 20 kohm above
   it. The shift fell to 2.04% at ss, 85 C with bcs passives and to 0.75, 0.76 and 0.98% at
   tt, slow and fast (`signoff sim` supply runs of 2026-12-25, extracted core). The trim
   then landed at F codes 40, 37 and 21, and the Q threshold at the trimmed code fell from
   39, 35 and 46 to 25, 23 and 30, under the 28 of q_threshold_low at tt and slow, while Q at
   the backed-off code stayed inside 15 to 28 (21.2, 20.2, 22.5). The change was not kept:
   it needs the Q DAC re-centred and every bench run again at every corner, which this
   round did not reach, so the row stays open at 9.05%.

Transient stop at the slow corner's full-Q run
----------------------------------------------

The oscillation bench at slow stopped with "timestep too small" on the rail's reference
node, at the 1 mV input step's breakpoint (CI run, extracted core). The slice decks now carry
the same 1 Tohm node shunt as the channel decks (1 pA a volt), and the run completes:
osc_count 1.07%, start-up 0.02 us, decay 80 dB (oscillation, slow, extracted core).

Strong burst released after the sample point
--------------------------------------------

With vth 25 mV, ook_strong read the last 0 as 1 at tt and fast and read every bit at slow
(`signoff sim` runs of 2026-12-25, extracted core, CPU 1904, 1714 and 2052 s). data fell
2.13, 2.12 and 2.71 us after the three bursts at tt, 2.01, 1.90 and 2.75 us at fast and
2.06, 2.06 and 2.43 us at slow, against the sample 2.5 us into the bit. The release is set
by the filter's ring-down. The strong burst leaves about 0.5 V peak of differential output,
and data falls once the gain stage's output amplitude drops to about 60 mV a side, where
the detector's rise crosses the slicer's release trip (21 mV). That is about 4 mV peak at
the filter, 4.9 time constants of Q/(pi f0) = 0.31 us, or 1.5 us. The detector's 0.15 us
low-pass and the slicer add about 0.35 us (the block deck releases 0.91 us after a strong
burst stops abruptly, detector_slicer at tt). Near the release trip the mixer's noise
(envelope peaks of 15.5 mV at tt and 18.9 mV at fast) adds to the decaying tone and holds
the envelope above the trip for up to 0.6 us more, which the third burst's seed shows.

Three recorded repairs were aimed at the late release: the Q DAC above the knee (fast
corner, Q 30.5 to 19.4), the one-unit vernier (Q 22.3 to 19.3 at tt) and the threshold's
move to 25 mV. None changes the ring-down's 4.9 time constants, and the row stays open with its best figure: one bit error at tt and at fast,
none at slow. What could close it is a detector that discharges faster than the filter
rings down, so that its lag and the noise's hold come out of the 2.5 us; a lower Q at the
backed-off code is not open, because the mismatch run already reaches Q 16.8 at slow.

Model damping fitted on too coarse a Q grid
-------------------------------------------

The first calibration bench read the filter at six Q codes (0, 24, 48, 72, 96, 127) and
fitted its damping with eight polynomial terms. The fit missed a grid point by 0.018 of
1/Q, about five Q codes near the threshold, and the bench refused it. The damping is
curved over the Q codes, because the vernier's gm grows faster than its code above the
knee. The grid now holds eleven Q codes, dense from 16 to 64 where the threshold lies at
the corners and on mismatch seeds, and the fit uses twelve terms weighted towards zero
damping. The first tt run missed by 0.0088 overall and by 0.0017 within 0.15 of zero
(calibration, signoff sim at tt, 2026-12-25).

Model parameters dropped without an error
-----------------------------------------

In the same first run the model's own .ac gave Q 17.4 at the final codes, where the fitted
damping gave 19.6 and the extracted core 19.7. ngspice had dropped four of the new damping
terms from the model card with only a warning ("unrecognized parameter"), because the
Verilog-A source still declared the eight terms of the first fit. The source now declares
every fitted term, every bench treats that warning as a failed run, and a test checks that
the model declares each term that the fit writes.

Model input gain low by the damping
-----------------------------------

With a 15 dB in-band carrier on the mixer, the model's calibration ended on the same codes
as without it, against the plan's finding that a weak carrier holds the oscillation detector
high below the threshold. The fit had multiplied the grid's g, which is already the peak gain
times the damping, by the damping once more, so the model's input gain and with it the
mixer's noise and the carrier were about eight times too small at Q 20. The fit now takes g
as it is read, and its test checks the recovered g of a known resonator. Every calibration
figure above was taken again after the fix.

Resonator fit refused near the threshold
----------------------------------------

On one mismatch seed the grid point F 0, Q 32 lay 0.002 of damping from the threshold, and
the fit of its inverse response missed by 2.3% against a 2% bound. The miss was measured
against the inverse response point by point, which passes close to zero at the pole, so a
small absolute miss there read as a large one. It is now measured against the largest
inverse response in the window, and the resonator test includes damping of 0.0003 and
-0.0005.

Calibrated Q below 15 on the model
----------------------------------

Once the model's input gain was right, the calibration on the model backed off to Q codes
that give Q 14.7 at tt on the extracted core (F code 58, Q code 24), and Q 13.8 to 19.9 on
the first twelve mismatch seeds, against the row's 15 to 28 (calibration, `signoff sim` at
tt with 20 seeds, 2026-12-25). The fine Q descent stopped 2 to 7 codes below the .ac
threshold of the fitted model (34 against 39 at tt), and at fast 7 codes below it (40
against 47), where the plan allowed one code of stop lag. Below the threshold the filter's Q is still far above 20, so the mixer's noise at
the filter output grows as the square root of Q, and the gain stage and the squarer turn it
into an envelope that crosses the slicer's 25 mV trip now and then. The descent steps on
while osc_det is not low for the last 16 reference cycles, so the noise carries it past the
threshold. On one seed (11) the descent stopped so far below the threshold that the
oscillation did not regrow at threshold + 3, and the logic raised fail with F code 64
(2.79% from 20 MHz). At fast, threshold + 3 still lay below the threshold, the fine count
read a weak, noise-driven response and picked F code 39 where 42 was nearest, so the model's
calibrated f0 missed by 2.10% (Q 13.8).

The repair, reviewed first (the design review's calibration detection table), changes the
detection while lim_en is high. The slicer compares the envelope with vdd / 41 from an rppd
divider (73, 80 and 88 mV at 3.0, 3.3 and 3.6 V), switched in place of vth by NMOS passes on
the channel's lim_on and lim_off, well above the noise envelope near the threshold and well
below a running oscillation's (about 0.5 V). The fine descent steps on only while osc_det has
been high over all of the last 64 of each step's 128 reference cycles, so a slicer that the
noise trips now and then reads as no oscillation; the logic keeps a run length of osc_det in
place of its 16-cycle history. The back-off waits 32 cycles before done. The model takes the
transistor slicer's trip with lim_en high and a gain stage and squarer fitted to a detector
run at the same corner and sample. logic_bench has a case in which the noise trips the slicer
on half of its 1 us slots in the two codes below the threshold: the earlier logic ended
three Q codes low in two of its three runs, the new logic where it should in all three.

With that logic every calibration row was met on the model: f0 within 0.59, 0.72 and 0.14%
at tt, slow and fast, Q 19.7, 19.4 and 19.5 at the final codes on the extracted core, and on 20 seeds at tt
f0 within 0.07 to 0.57% and Q 16.6 to 22.9 (calibration, `signoff sim` at tt with 20 seeds and
at slow and fast, 2026-12-25). The slicer's trip with lim_en high spread from 67.9 to 90.5 mV
over the seeds (sigma 5.9 mV). That draw was low: the same level deck of the calibration bench
on 50 seeds at tt spread from 66.9 to 104.5 mV (sigma 8.4 mV), and the detector and slicer deck
on 50 seeds gave a sigma of 11.7 mV (hand runs of 2026-12-25).

Calibration bench stopped by a d_cosim time reversal
----------------------------------------------------

At fast the model's calibration finished with done, but the bench failed, because the log
held "Error: time reversal (0.000553750793->0.0005537507719) in Icarus Shim VPI!": ngspice
had rejected a step of 21 ps after the logic had moved on. A reversal that short cannot
reorder the logic's events, whose clocks run at 25 and 125 ns. The bench runner now reports
reversals up to 100 ps and leaves them out of its failure check, and fails on longer ones,
with tests of both cases.

Model fault first drawn too large
---------------------------------

The model fault first drew the F DAC's offset resistor at twice its length. f0 then rose
to 38 to 46 MHz over the whole F range at tt, the fit refused the grid as one whose code
axes look exchanged (ln f0 spanned 0.18 over F codes against a 0.2 floor), and at fast the
mixer noise could not be sized inside its 10 to 30 MHz sweep, so the bench failed instead of
printing a moved figure. The fault now draws it 70 um too long (f0 at F code 0 about 26 MHz
at tt), the axis check's floor is 0.1 (an exchanged grid spans about 0.01), and the
calibration bench sizes its noise over 5 to 50 MHz.

Slicer inputs of 4u/4u released the strong burst late
-----------------------------------------------------

The review of the calibration detection asked for the slicer's four input devices at 4u/4u,
which would bring the trip's mismatch from about 9 mV sigma to about 2.5 mV. With them the
detector and slicer deck released data 1025.7 ns after the strong burst at the crossing ff,
-40 C with wcs passives, against the row's 1000 ns (984 ns with 1u/1u), and every other delay
rose by 10 to 40 ns (`signoff sim signoff/crossings.toml detector_slicer`, 2026-12-25). The
larger devices load the first stage's nodes, which swing through 80 kohm. The inputs are now
2u/2u, which halves the mismatch of 1u/1u and releases the strong burst at 995.8 ns at that
crossing. The slicer's offset under mismatch has not been simulated.

Model's count slowed by the integration step
--------------------------------------------

With its detection repaired, the calibration on the model chose an F code one above the one
that the fitted model puts nearest 20 MHz at every corner (60, 56 and 43 against 59, 55 and 42),
which left its f0 0.50 to 0.70% high. The model deck ran at 2 ns steps, and the trapezoidal
rule slows an oscillation by about (w h)^2 / 12, 0.5% at 20 MHz: the model alone at F 60 and
Q 42 counted 19.926 MHz at 2 ns steps, 20.003 MHz at 1 ns and 20.023 MHz at 0.5 ns (hand runs
of the tt model card, 2026-12-25). The model's calibration now runs at 1 ns steps, and fast
now ends on F code 42 (0.14%). tt and slow still end one code above (60 and 56, 0.59 and
0.72%); their count is made at threshold + 3, where the oscillation runs, not at the
backed-off code, and that difference has not been taken further.

Running oscillation holds far below the Q threshold
---------------------------------------------------

The review of the calibration detection asked whether the rise of Q with level (see the Q
against level sweep) lets a running oscillation hold below the .ac threshold on transistors.
`make hold-below` starts the slice at full Q under the strong clamp, steps it to threshold + 3
with the receive clamp and then to k codes below the .ac threshold, and reads the amplitude
0.5 to 1.5 us and 5 to 6 us after the step. At slow (threshold 35, 931.7 mV at threshold + 3)
the oscillation held at 875 to 910 mV at 1, 2, 3, 4, 6 and 8 codes below, where the .ac Q (335
down to 27) predicts a decay of 0.19 to 2.35 per us, and it died only at the backed-off code, 11
below (from 810 mV at 1.27 per us against 3.2 from .ac). At tt (threshold 39, 498.6 mV) it held
at 390 to 452 mV at 1, 2, 3 and 4 codes below and died at 6, 8 and 11 (`make hold-below`, and
`make hold-below HOLD_BELOW=6,8,11 HOLD_OUT=hold_deep`, 2026-12-25, extracted core and
schematic blocks).

The core's effective Q at the receive clamp's amplitude lies far above its small-signal Q, so
the logic's fine descent, which walked Q down from a running oscillation, would stop 5 to at
least 9 codes below the threshold on transistors, and the backed-off Q would fall under
15 at slow. The channel model limits only by tanh and cannot show it, and the calibration rows
are judged on the model, so they were met all the same.

After its review (the design review's Q search from below), the logic now finds the threshold
from below. Once the coarse descent loses the oscillation, it stops the core at q_code 0 for 16
cycles, returns to the code where the descent stopped, and raises q_code one code every 128
cycles until the oscillation starts from rest and osc_det is high over all of the last 64
cycles of a step; the code below is the threshold. Before the back-off it stops the core at
q_code 0 for 16 cycles again and raises fail if osc_det was high in the last 8 of them.
logic_bench's behavioural channel holds an oscillation above an amplitude of 0.06 for 2, 4, 12
and 20 codes below its threshold: the earlier logic ended three codes low or raised fail in all
twelve cases, the new logic ends on threshold - backoff in all of them, and data stays low for
200 cycles after done in every case with a back-off of 2 or more. The hold-below bench first
counted a code as held only where the late amplitude was not below the early one, which gave
codes_held 0 in both records although ten of their fourteen codes held. It now counts a code
as held where the late amplitude is at least half the early one, and reads an early amplitude
within ten times the noise as no oscillation; the figures above come from its runs with that
rule. On the model the calibration rows hold with the new logic: f0 within 0.59,
0.72 and 0.14% at tt, slow and fast with Q 19.7, 19.4 and 19.5, and on 20 seeds at tt f0 within
0.07 to 0.68% and Q 18.1 to 23.6, about one code higher in Q than the descent gave on some
seeds (calibration, `signoff sim` at tt with 20 seeds and at slow and fast, 2026-12-25). On
the transistor slice the stop works: `make hold-below HOLD_BELOW=11,10 HOLD_QUENCH=1` runs
threshold + 3, then q_code 0 for 2 us, then 11 or 10 codes below the threshold, and the 931.7
mV (slow) and 498.6 mV (tt) oscillations were down to 1.55 and 1.59 mV, the noise, by the end
of the stop and stayed at the noise (2.0 to 2.8 mV) at both codes after it (2026-12-25). On 20
mismatch seeds at tt (`make hold-seed`) the stop ended at 1.2 to 3.4 mV and no seed held at
threshold - 11, the lowest threshold (26) included.

Carrier read as an oscillation by the search from below
-------------------------------------------------------

With the Q search from below, `make calibration-carrier` (a steady 20 MHz carrier 15 dB above
the output noise on the mixer, on the model) ended at fast on F code 48 and Q code 30 in place
of 42 and 35, with the model's f0 3.71% from 20 MHz and the extracted Q 13.0; tt was unchanged
and slow ended one Q code higher (run of 2026-12-25). Near the threshold the filter's Q runs to
several hundred, and the carrier's steady response there holds the envelope above the
calibration level for the whole step, which the search takes for an oscillation that has
started. The earlier descent from a running oscillation left the codes unchanged with the same
carrier. The operating condition stands: the mixer must be quiet while calibration runs. No
repair has been tried.

With every frequency bit counted at full Q (run of 2026-12-26, fine target 637) the carrier
no longer moves an F code, but the search from below still ends 5 codes low at tt and 6 at
fast (Q codes 23 and 29, extracted Q 13.6 and 12.8, below 15) and on the same codes at slow.
The operating condition still stands, and no repair has been tried.

Slicer offset under mismatch
----------------------------

`make slicer-mismatch` runs the detector and slicer deck on 20 mismatch seeds at tt, slow and
fast with vth 25 mV. The receive trip spread with a sigma of 11.8, 10.7 and 11.9 mV, from 5.0
to 46.2 mV, and the trip with lim_en high with a sigma of 11.7 to 12.7 mV (run of 2026-12-25,
schematic detector and slicer). The deck's receive slicer, a separate draw, held data high
after the weak burst on one seed at every corner and missed the weak burst on one seed at
fast. A slicer at 45 mV releases at about 41 mV, above the weak burst's dips (31 mV at tt),
and one near 5 mV trips on the noise envelope, whose peaks reach about 15 mV.

The review of the calibration detection expected about 2.5 mV from 4u/4u inputs, which put
the spread on the input pair alone. Gate-offset sources on each device of a nominal tt copy
moved the trip by 1.00 mV a mV on the inputs, 1.04 on the second-stage pair and 1.7 on the
NMOS mirror, because the first stage's gain into its 80 kohm loads is only about 1. With the
kit's threshold-voltage mismatch this gives 4.5, 4.7 and 5.8 mV, about 8.7 mV in all, so larger
inputs alone would give about 7.6 mV. A repair needs more first-stage gain or a larger second
stage and mirror, and must keep the strong burst's release within 1000 ns at the ff, -40 C,
wcs crossing, where it is 996 ns.

Four larger second stages were tried on a copy of the project, each with `make
slicer-mismatch SLICER_CORNERS=tt` (20 seeds) and the crossings' detector and slicer deck at ff,
-40 C, wcs (hand runs of 2026-12-25, schematic detector and slicer). None was kept.

.. list-table::
   :header-rows: 1

   * - second-stage pair, NMOS mirror, second tail
     - receive trip sigma, range (tt)
     - strong release, ff, -40 C, wcs
   * - 2u/1u, 4u/2u, 5 uA (the present slicer)
     - 11.8 mV, 5.0 to 45.1 mV
     - 996 ns
   * - 8u/4u, 16u/8u, 5 uA
     - 5.1 mV, 15.1 to 33.5 mV
     - 1153 ns
   * - 4u/2u, 8u/4u, 5 uA
     - 7.1 mV, 12.5 to 35.5 mV
     - 1053 ns
   * - 8u/4u, 16u/8u, 10 uA
     - 5.3 mV, 15.1 to 34.1 mV
     - 1079 ns (956 ns at ss, -40 C, 3.6 V, against 871)
   * - 8u/4u, 16u/8u, 5 uA, 1u/4u PMOS bleed into each side of the mirror
     - 3.1 mV, 16.3 to 27.1 mV (mean 22.4 mV)
     - 1130 ns (1008 ns at ss, -40 C, 3.6 V)

The bleed is meant to keep each mirror diode on while the strong burst steers the whole second
tail to one side. The release did not come back with it, so a diode that turns off does not
explain the slow release. The bleed also moved the mean trip down by about 3 mV and lowered the
spread to 3.1 mV.

A probe of the slicer's nodes in the same deck at ff, -40 C, wcs (hand runs of 2026-12-25, the
present slicer and the bleed trial) shows where the time goes. In both, the envelope falls
under the release trip 0.85 us after the strong burst ends. The present slicer's data falls
143 ns later, the trial's 277 ns later. During the burst the second stage's output z sits at
ground, and near the trip it must rise about 0.75 V to flip the output stage, driven by the
small difference current that an envelope a few mV from the trip gives. The larger drains at
z slow that rise. The next repair should keep z off the rail during a strong burst (a swing
clamp) or keep its capacitance small, and then lower the second stage's share of the offset,
for example with more first-stage gain. It must be checked at every crossing.

ook_weak ran on mismatch samples 1 to 4 at tt with no bit error (`make ook-weak-mismatch`,
556 to 583 CPU s a seed). A sample number gives other offsets in the whole channel than in the
block deck, because the kit draws each device's mismatch in netlist order, so these runs do
not show a channel with a known trip.

Frequency counted just above the Q threshold
--------------------------------------------

The fine frequency bits were counted at threshold + 3 with only the receive clamp. On the
transistor slice the oscillation there runs at 498.6 mV at tt and 931.7 mV at slow (the
hold-below records), and the project's review of the drawn channel quotes a run of the
hold-below bench that counted 19.44 and 14.24 MHz there, 2.8% and 28.9% below the .ac peak at
the backed-off code, against 1.1% and 1.4% low at q_code 127 under the strong clamp. The
chip would have trimmed f0 about 3% high at tt and past the F range at slow. The model's tanh
limit gave about 0.2 V and a pull of about 0.5% there, so every calibration row, judged on the
model, hid it. Every frequency bit is now counted at q_code 127 under the strong clamp: the
coarse bits as before, then the fine bits from 8 codes below the coarse result. The
oscillation bench prints the count error there with its sign, and the fine target is
corrected by its mean (see the fine target's correction below).

Core left oscillating in reset and after a load
-----------------------------------------------

Reset held q_code at 127 with only the receive clamp, where the transistor core runs at 1057
mV (tt, the calibration bench's full-Q transient), and load stepped straight from there to
q_load. A running oscillation holds 8 codes below the threshold at slow, against a back-off of
11, so a part with a threshold three codes off would keep oscillating after done. In the
clean-clone CI run that the review of the drawn channel read, ook_weak at tt showed data high
from 0.88 to 3.14 us after done with no burst. q_code now rests at 0 in reset, before the first calibration and after
fail, and load acts once on its synchronised rising edge (or at reset release with load
high): q_code 0 for the stop, then f_load and q_load, then done after the settling wait.
Held high it does nothing more. The OOK benches load their codes through this path from
reset and print false_wake_us, the time that data is high between done and the first burst,
against rows of the project's own at 0.

Start-up measured on a core that was already oscillating
--------------------------------------------------------

osc_startup could not fail: the mixer's noise ran from t = 0 with the core at full Q, so the
oscillation had grown before the 1 mV step, and the bench read 0.025 us at tt, shorter than
the growth from 1 mV to 0.45 V alone (about 0.25 us). The oscillation bench now holds the
core at rest with no noise until the step; it reads 0.225 us at tt (`signoff sim` at tt,
2026-12-26).

Stop of 16 cycles shorter than the transistor ring-down
-------------------------------------------------------

The stop before the back-off lasted 16 reference cycles and needed osc_det low over the last
8, so after the two-flop synchroniser osc_det had to fall within 6 cycles (0.75 us) of
q_code 0. The logic_waits bench, which steps the transistor slice with its detector and
slicer from the full-Q oscillation at threshold + 1 to q_code 0, measured 0.776 us at tt and
0.872 us at slow, margins of 0.97 and 0.86 against the 2 that the plan asks, so a working chip
would have raised fail. The stop was first set to 64 cycles, then to 40 (STOP_CYCLES), which
allows 3.75 us: margins of 4.8, 4.3 and 5.8 at tt, slow and fast (`signoff sim` of
logic_waits, 2026-12-26). The settling before done (32 cycles, 4 us) has no time to wait for:
after the back-off and after a load the detector never leaves 10% of the weak burst's swing
of its rest, at every corner.

Model fitted with the receive-clamp pull counted off the transistors
--------------------------------------------------------------------

With the counts moved to q_code 127 under the strong clamp, the model first took its strong
clamp's limit from the describing function of tanh and its pull kappa from the slice's count,
both for a sinusoidal oscillation. At q_code 127 the damping is near -0.55 and the oscillation
is far from sinusoidal, so the model's own oscillation at the count condition ran 2.93% away
from the slice's count. The calibration bench now runs the model alone at F code 64 and Q code
127 under the strong clamp (model_full_q) and corrects the limit and kappa until the model's
amplitude and count match the slice's within 1% and 0.02%: at tt the second run counted
20.3508 MHz at 445.2 mV against the slice's 20.3497 MHz at 445.0 mV (`signoff sim` of the
calibration bench at tt, 2026-12-26).

Behavioural channel kept a noise trip after q_code left the band
----------------------------------------------------------------

logic_bench's behavioural channel drew a noise trip of the slicer while q_code lay in the band
just below the threshold, and kept it after q_code had moved away, so the new stops at q_code
0 saw osc_det high and the logic raised fail in cases where the transistor core is at rest.
The channel model now drops the trip as soon as q_code leaves the band.

Count at full Q spreads beyond its budget under mismatch
--------------------------------------------------------

The plan budgets the calibrated f0 on transistors at 1.2%: half an F step (0.35%), one count
in 640 (0.16%) and the spread of the count at q_code 127 under the strong clamp about its mean,
which must stay within 0.7%. `make count-error` (2026-12-26, extracted core and schematic
blocks) ran the oscillation bench at each corner's trimmed codes, at F codes 8 and 119 (the
lowest and highest Q thresholds in the Q window) and on 20 mismatch seeds at slow. At the
trimmed codes the count lies -0.788, -1.064 and +0.503% off the .ac peak at the backed-off
code at tt, slow and fast. Their mean, -0.450%, sets the fine target at 637, and the corners
already lie up to 0.95% from it. On the seeds at slow the error runs from -3.52 to +0.81%
(sigma 1.19%, mean -1.10% against -1.06% for the nominal part), up to 3.07% from the corners'
mean. It does not follow the seed's Q threshold (19 to 46, correlation -0.11). It falls with
the trimmed F code by about 0.055% a code (correlation -0.41), as it does at the nominal part
from F code 8 (+2.08 to +2.18% at 14.0 to 15.6 MHz) to F code 119 (-1.66 to -5.26% at 26.8
to 29.5 MHz), but a target that followed the F code would take the seeds' sigma only from
1.19 to 1.09%.

The calibration bench fits the model to each seed's count at F code 64, so the model now
carries this spread into its calibrated f0. On 20 seeds at tt (`signoff sim` of the
calibration bench at tt with 20 samples, 2026-12-26) the model's f0 lies -0.44 to +2.22% from 20 MHz (mean +0.63%), and
seeds 2 and 8 (1.68 and 2.22%) miss cal_f0_model_mismatch (at most 1.5%). On 20 seeds at fast (`make calibration-mismatch`)
it stayed within -0.70 to +0.50%, and at the five crossings (`make calibration-crossings`)
within 0.08 to 0.72% but for 1.85% at ff, -40 C with wcs passives. With the earlier logic,
which counted on the model at threshold + 3, the tt seeds gave 0.07 to 0.68%, because the model's own
tanh limit counted there and none of the transistors' spread reached it. The cause of the
spread under mismatch has not been found. A count nearer the backed-off code, or a strong
clamp whose amplitude depends less on the core's mismatch, are the next things to try; each
changes the plan's calibration sequence and needs its review first. cal_f0_model_mismatch
and the budget stay open in `signoff/pending`.

The spread follows the oscillation's amplitude under the strong clamp (385 to 500 mV on the tt
seeds, correlation -0.64 with the count's shift), so the repair lowers the excess damping at
which the logic counts. Hand runs of the calibration bench's transient deck on seven tt seeds
(extracted core, F code 64, 2026-12-26) put the count against the .ac peak at the backed-off
code at sigma 0.97% (range 2.48 points) at q_code 127, 0.58% (1.52) at 96 and 0.38% (0.98) at
80, and 0.43% (1.12) at 127 with the strong sink doubled. Both changes went to review (design
review, the stronger count clamp and the count at a lower Q code). The doubled sink was not
taken, because its rest damping would leave the strong clamp's threshold about 15 codes below
127 at fast and it loads the filter rail out of regulation at ss, 85 C with bcs passives.
Every frequency bit is now counted at q_code 96 (COUNT_Q), where 80 would keep too little
margin over the strong clamp's threshold at fast. The fine target, from the corners' count
there (-0.076, -0.396 and +0.522%), is 640. The calibration bench on 20 tt seeds now gives
the model's f0 -0.02 to +1.08% from 20 MHz (mean +0.48%, sigma 0.39%), and
cal_f0_model_mismatch is met (`signoff sim` of the calibration bench at tt with 20 samples,
2026-12-26). The slow and fast corners give 0.71 and 0.14%, and the five crossings 0.08 to
0.72% (`make calibration-crossings`, 2026-12-26). The count itself still spreads more than
the plan's 0.7% allows: on 14 of the 20 slow seeds it lies -1.37 to +0.76% from the .ac peak
at the backed-off code (sigma 0.68%), and at F codes 8 and 119 +1.53 to +1.88% and -1.16 to
-2.72% (`make count-error`, 2026-12-26, stopped after 14 seeds to free the machine for the CI
run), so the budget stays open in `signoff/pending` (count-spread).

Oscillation bench failed at a given F code
------------------------------------------

`make count-error` runs the oscillation bench at F codes 8 and 119 as well as at the trimmed
code. At F code 119 at fast the .ac peak lies at 29.55 MHz with Q 16.7, so the band f0 +/- f0/Q
over which the mixer noise is sized reached 31.3 MHz, past the fixed .noise sweep of 10 to 30
MHz, and the bench stopped with "band lies outside the sweep" (run of 2026-12-26). At a given F
code the sweep now reaches from at most 0.8 f0 to at least 1.2 f0; at the trimmed codes it is
unchanged, and the F code 119 runs were made again at all three corners.

Datasheet sampled the OOK record at a stale start
-------------------------------------------------

The datasheet script kept its own copy of the OOK bench's timing, with the pattern starting at
4 us, after the bench had moved it to 13 us for the load from reset. The datasheet generated
from the clean-clone CI run of 2026-12-26 therefore showed 5 bit errors at tt under the OOK
figure, where the bench itself read none. The script now imports the pattern and its timing
from the bench, and so does its test.

Logic check deck read the outputs one pin off
---------------------------------------------

The d_cosim check deck (`make cosim-check`) listed the logic's outputs without clamp_en and
clamp_en_n, so from fn6 on every node it read carried the pin before it: fn6 showed clamp_en
and lim_en_n showed the complement of q_code's lowest bit. With q_code at 127 during the
count both readings happened to match what the check expected, so it passed. With the count
at q_code 96 the check read lim_en_n high next to lim_en and counted one error. The deck now
lists both clamp pins in the wrapper's order and also checks clamp_en during the count and
after a load. The channel's own deck (`tb/channel.py`) always listed them and is unchanged.

Narrowed grid sweep did not read the same points
------------------------------------------------

To cut the calibration grid's time, each F code's later points were to sweep only the part of
the 5 to 60 MHz grid near the first point's peak. ngspice spaces a decade sweep evenly only
when it can fit a whole number of steps (121 points a decade gave 130 steps of 12^(1/130) over
5 to 60 MHz, but steps of 10^(1/121) over a band), so the band's points fell off the full
sweep's, and the fitted f0 moved by up to 0.1% at q_code 127 (hand run of the calibration
bench at tt, 2026-12-26). The change was dropped, and every grid point sweeps 5 to 60 MHz.

CI past its limit with the count at q_code 96
---------------------------------------------

The CI run of the commit that moved the count to q_code 96 did not end within the 120-minute
limit, and the clean-clone run of the same code started at 13:52 on 2026-12-26 had not ended
after 119 minutes. Its startup bench, seventh in the order that the locked rows set, began 34
minutes in and ran 4593 CPU seconds alone, with the planted faults after it. Two causes sat
in the decks rather than the circuits. Any XSPICE device makes ngspice cut trtol from 7 to 1
for the whole circuit, so the whole-channel decks, which hold the logic's bridges and
d_cosim, stepped the analog channel at about 2,400 points a microsecond during the frequency
search where its 1 ns limit allows 1,000; and the slice's .ac sessions solved with Sparse
1.3. The whole-channel decks now set ``xtrtol=7``, ngspice's default for analog circuits
(startup at tt in 72,032 points in place of 125,461, the same codes and figures).

Three other cuts were tried and dropped. KLU in the sessions halved the calibration grid's CPU
and gave the same codes at the corners and crossings in hand runs, but in the clean-clone CI
run of 2026-12-26 19:28 the calibration on mismatch seed 8 at tt kept F code 58 in place of
57, and its model f0 error rose from 1.08 to 1.65%, past the 1.5% of cal_f0_model_mismatch.
That seed's count reads about 1.8% under the .ac peak, so its model's counts at F codes 57
and 58 lie almost equally far from the fine target, and a change of the fit in the sixth digit
decides between them: the margin belongs to the count's spread (count-spread in
``signoff/pending``), and the sessions went back to Sparse 1.3. A THD search that starts two
3 dB steps higher would have bracketed the 1% level between the same points, but the level
interpolation needs three points and the datasheet's THD curves use them. KLU in the
whole-channel decks saved only about 10% of the CPU over the start-up deck's first 8 us (hand
runs at tt, 2026-12-26).

Count read off the rail at ss, 85 C, 3.0 V with bcs passives
------------------------------------------------------------

At ss, 85 C, vdd 3.0 V with bcs passives the reference top reaches 2.88 V and leaves 0.12 V
for the rail's 120u/0.5u pass device. In receive it still held vddf at 2.870 V, but the
count's 540 uA clamp sink drove its gate down to 0.79 V, out of regulation: at F code 15 the
rail fell 57 mV and the F DAC's vgp 129 mV, so the cells counted at another operating point
than the one they receive at. On the crossing added for this case (ss_hot_bcs_3v0 in
``signoff/crossings.toml``) the oscillation bench counted 22.08 MHz against an .ac peak of
19.99 MHz at F code 31 (osc_count 10.50%, rail drop under the strong clamp 58.4 mV), and the
calibration bench ended on F code 19 with the model's f0 at 18.45 MHz (7.74%, extracted .ac
18.46 MHz). The crossings at 3.3 V had not shown it: there the rail holds and moved 3 mV.

Fix, in three steps, each run with `signoff sim` on 2026-12-27 (extracted core, schematic
blocks):

1. The pass device is 480u/0.5u. Its gate now stays above 1.7 V at that crossing, and the
   rail moves 2 to 3 mV between count and receive at F codes 15 to 127 (operating points of
   the slice at F codes 15, 64 and 127, q_code 19 without and 96 with the strong clamp). With the earlier
   mirror, osc_count at the crossing fell to 0.38% and the calibration there ended on F code
   36 with the model's f0 0.20% from 20 MHz.
2. With the gate resting 0.27 V higher at tt, the error amplifier's 2u mirror no longer
   matched its two drains, and the rail sat 2.8 mV above its reference in place of 1 mV
   under it (slice operating points at F code 45, tt); that moved the .ac at F code 64 and q_code 96 by -0.6% on seed 8 at tt, and the calibration on
   mismatch seed 8 at tt ended at 1.60%, past the 1.5% of cal_f0_model_mismatch. The mirror
   is now 6u/1u, whose diode sits at the gate's tt voltage: the rail holds its reference
   within 1 mV at tt. Seed 8 still gave 1.54% and the slow corner 1.06%.
3. The stiffer rail no longer lifts the count while the strong clamp is on (at tt the old
   rail fell 1.3 mV and vgp 2.9 mV under the count's sink, against 0.7 and 1.5 mV now), so
   the count reads lower against the .ac peak at the backed-off code: -0.376, -0.547 and
   +0.299% at tt, slow and fast (``make count-error-trim``), against -0.076, -0.396 and
   +0.522% before. The fine target follows that mean by its own rule, 640 x (1 - 0.00208)
   = 638.7, so FINE_TARGET is 639. The model's calibrated f0 is then 0.36, 0.46 and 0.28%
   from 20 MHz at tt, slow and fast, and -0.13 to +1.44% on the 20 tt seeds (seed 8 the
   highest, count-spread in ``signoff/pending``).

With all three, at ss, 85 C, 3.0 V with bcs passives the rail's DC loop gain is 34.3 and
31.5 dB at F codes 8 and 119, osc_count is 0.38% (signoff run of the crossings, 2026-12-27
09:32), and the calibration ends on F code 35 with the model's f0 0.12% from 20 MHz and the
extracted .ac peak at 20.03 MHz (``make calibration-crossings``, 2026-12-27). The rail's least
phase margin is 73.4 degrees over tt, slow, fast and the six crossings (loops: the CI run
of 2026-12-27 09:56 at tt, slow and fast; at the crossings, `signoff sim` of the loops
bench through a configuration outside the project that included the crossings, 2026-12-27). The supply
shift of held codes at the two ss, 85 C crossings with bcs passives fell from 9.05% to 6.74%
and is 6.84% at the new crossing; it stays open (supply_f0_shift in ``signoff/pending``).
