Design notes
============

Each note records a failure met while designing the chain, its cause and the fix.
Figures are from the schematic unless a note says extracted, run with ``signoff
sim`` on the bench and corner named.

Operating point of the chain
----------------------------

Newton iterations from zero either fail on the chain or converge to its dead
state, in which the bias, the op-amps and the servos carry no current (the loops
bench read every loop gain as 1e-12 at tt). ngspice then falls back to a
transient operating point of 10 us, which left the servo integrators unsettled:
the integrator inputs of servo 1 sat 0.23 V below the stage output, the active
resistors were in current limit, and the ac bench read a high-pass corner of
0.56 kHz instead of 2.9 kHz. Every bench that needs an operating point now takes
it from a 4 ms power-up transient with a 10 us supply ramp (``optran 0 0 0 1u 4m
10u``). ngspice applies ``optran`` when the deck is read, so the last one in a
control block governs every analysis. The loops bench therefore runs twice: the
first deck finds the power-up operating point, and the second starts every ac
run from it through ``.nodeset``.

Current sources in the power-up operating point
-----------------------------------------------

The state check read the reference current from the voltage across a replica of
RB fed by an ideal 1 uA source. The transient operating point left that source
at almost zero (10 nV across the replica), so the check read 5.3 where 1 uA was
right and would have passed a dead bias. The replica is now fed from a 0.1 V
source and its current is read.

Stage 1 latched at ss_cold with a floating transducer
-----------------------------------------------------

With a 1 ms supply ramp at ss_cold the chain stayed in its low state: the stage
1 outputs rested at 0.07 V, the summing nodes at 0.32 V and the start-up
pull-ups of 1.4 uA could not lift them further through Rf and Rinj into the low
outputs (bench ``wake_slow``, before the fix). The pull-up of opamp_ln is now
4.5 uA. It is switched off by the start-up detector in operation. The chain then
leaves its low state at VDD = 0.6 V, where ngspice stopped with a time step too
small, with a 0.2 us step limit and with a 0.05 us one. With ``trtol=1`` in
place of the default 7 the run completes, and the output settles 0.97 ms after
the end of the ramp with the chain in its operating state (bench ``wake_slow`` at
ss_cold). The burst bench stopped the same way at ss_cold during the 100 mV burst
and runs with the same option.

Start-up detection in the op-amps
---------------------------------

Sensing the second-stage current to detect the latched state failed: stage 3
rested latched with M6 still at about 60% of its current. The detector now
compares the two sides of the CMFB pair, which steers all of its current to the
reference side when the outputs are low.

Servo sizing in stages 2 and 3
------------------------------

The stage cell instantiated the servo without parameters, so stages 2 and 3 had
servo 1's output branches (Gm of 127 uS against 20 uS needed) and its current.
The stage cell now passes ``ratio=2 tail=1``.

Servo mirror pole
-----------------

With one scaling parameter, servo 1's mirror pole came out too low and its
integrator loop had 48 deg. A second parameter, ``tail``, scales the input
stage apart from the output branches, which gives 67.1 deg at tt (loops bench in
the CI run of a3a0046).

Measuring the common-mode loops
-------------------------------

Breaking a stage's CMFB loop at the gate it drives gave a loop gain of -11 at
low frequency for stage 1, because the common-mode loop through Rf and the input
pair's tail is positive and stays closed. Breaking at the op-amp outputs cut
every loop but showed a sharp feature near 2 MHz that read 3 to 11 deg, while a
common-mode current step on the outputs settled with no ringing. The loops bench
now breaks the common-mode loop between the first stage and the Miller second
stage, where the CMFB loop and the loop through Rf both pass and the second
stage keeps its Miller capacitor, and corrects for the loading at the break with
a second, current-injection run. Before the CMFB change below, its figures at tt
agreed within 2 deg with a measurement that broke the CMFB loop at its reference
mirror in a copy of each op-amp (54.8, 95.1 and 67.7 deg against 56.6, 94.4 and
68.3 deg for stages 1, 2 and 3).

Stage 2 common mode under mismatch
----------------------------------

In 2 of 30 mismatch samples at tt, stage 2's output common mode sat 51 to 58 mV
below VCM, past the 50 mV window of the offset bench's state check, so those
samples read as the whole supply. The CMFB set only 16% of the tail and ran out
of range against the load-to-tail mismatch. Raising the CMFB share to 37% fixed
every sample but cut stage 3's common-mode margin at ff_hot to 40.5 deg, and a
16 times larger CMFB pair cut it further to 29.8 deg. The fix keeps the 37% share
and puts 90 kOhm of rppd under each side of the CMFB pair: every sample passes
(8.3 mV worst output offset) and stage 3 keeps 49.9 deg at ff_hot (offset and
loops benches in the CI run of a3a0046).

Bias supply sensitivity
-----------------------

The plain beta multiplier moved 8% from 1.08 to 1.32 V. Each NMOS of the core is
now a self-cascode, which gives 1.3%.

Right-half-plane pole in stage 3's differential return ratio
------------------------------------------------------------

At ff_hot the differential return ratio of stage 3, broken at the op-amp's input
gates, is -2e5 at 0.1 Hz and rises in phase towards -90 deg: an open-loop pole
in the right half plane near 2 Hz. The Nyquist plot makes one counter-clockwise
encirclement of -1, so the closed loop is stable, and the loops bench counts
such a loop's phase from -180 deg (59.2 deg at unity in the CI run of a3a0046).

The pole belongs to a local loop that only exists while the op-amp's input gates
are broken. Servo 3 senses the stage output and drives it back, without the
op-amp, through Rinj, the summing node and Rf: OP feeds SUMN through XRJP and
SUMN reaches OUTP through XRFP, so this path has the sign of positive feedback.
With the gates broken, OUTP is held only by the open-loop output resistance of
the op-amp's second stage, which in stage 3 drives nothing but the 2 pF load, so
the path's DC gain exceeds one and the return ratio gains a right-half-plane
pole. Stages 1 and 2 drive the next stage's 100 kOhm input resistors, which
keep that local gain below one. In closed loop the op-amp holds its output at a
low impedance and the local loop has no gain.

Three runs at ff_hot on the schematic, each with the loop broken as the loops
bench breaks it, show the cause: as designed, the return ratio is 1.86e6 at
-155 deg at 0.1 Hz with the pole, and 59.2 deg margin; with Rinj tied to VCM
instead of the servo, it is 264 with no pole (65.8 deg); with stage 3 loaded by
100 kOhm a side to a buffered VCM, it is 2360 with no pole (78.3 deg). The
state the pole leads to is the op-amp giving up its output, for example with its
input pair cut off. Every large-signal run ends in the operating state: the
wake and wake_slow benches at every corner, the burst bench, and bursts of 0.3
and 1 V at the source at ff_hot (``make overload``), whose figures are in the
results of the README. A clipped output stage is in triode, which lowers its
output resistance and the local loop's gain, so overload does not favour it.
The pole is left as it is.

Operating point at lower cost
-----------------------------

The 4 ms power-up transient at 1 us steps was most of the CI time. A power-up
of 1 ms left the servos unsettled (offset bench 7.41 mV at ss_cold against
0.888 mV). ``.nodeset`` of the known operating point converged at ss_cold to a
state with stage 1's common mode 0.49 V above VCM, so it was dropped. The
benches now take 4 us steps (``optran 0 0 0 4u 4m 10u``), with the same figures
at the four corners as before. The offset bench keeps 0.5 us steps, because 3 of
30 mismatch samples at tt stopped short with 4 us, and the burst bench keeps
1 us, because its run stopped at ff_hot with 4 us. A chain whose bias supply is
grounded reads dead in the offset and wake state checks (the planted fault
``bias_supply_grounded``).

With the CMFB trim and low-pass networks of the common-mode repair, one sample
of the offset bench took about 15 min of one core with 0.5 us steps, and CI ran
out of its two hours (fresh-clone run of b42e0a9). Two causes were found. The
extracted stage 1 brings the netlist to 3,225 equations, and the sparse solver's
factorisation was more than half of each Newton iteration: with KLU a 4 ms
power-up with 4 us steps takes 18 s against 49 s, with the same node voltages.
And ``optran`` starts from zero with ``uic``, and in its first steps a poly
resistor's model returned no number in some runs (a singular matrix at the
resistor's inner node, then NaN at every node): with 4 us steps 4 of 30
mismatch samples at tt stopped there with KLU, sample 7 stopped with 4 and 8 us
but ran with 3 and 5 us, and with KLU the loops and servo block benches hung
at ss_cold for over 20 min. An ordinary transient from zero supply ran every one
of these cases.

So the benches whose figure is one operating point (offset) now power up in an
ordinary 4 ms transient, then read their deck again with the end state as
``.nodeset`` and the supply held at its end value, and Newton converges in about
five iterations (sample 7: 6.0746 mV, as the transient operating point gave).
KLU takes no ``.nodeset`` or ``.ic``, so the second reading keeps the sparse
solver. The power-up first ran with KLU too, but on the chain of the planted bias
fault at tt it crept on at 20 ns steps and had reached 20 us after 5 min, while
the sparse solver ran the same 4 ms in under a minute; the offset bench's
power-up therefore keeps the sparse solver (88 s at tt). On that chain at ss_cold
Newton then failed from the power-up state, and ngspice's gmin stepping, source
stepping and default transient operating point had not finished after 30 minutes
(fresh-clone CI of ca3b13b), so the fault went uncaught there; a 4 ms or a 10 ns
transient operating point in place of the default one had not finished after 5
minutes either. The bench now reads the state check on the power-up's last point
first, and a chain that powers up dead or latched reads as the whole supply with
no Newton step at all. The benches whose figure is a transient (echo, thd, burst) power
up in the same KLU transient as their signal, which starts at 2 ms, after the
wake bench's longest settle of 0.8 ms. The stage1_ac and servo block benches
keep ``optran`` with the sparse solver. The ac, noise and loops benches power up
as the offset bench does (see the note on burst recovery with the source's
offset). The distortion bench now drives 0.515 mV at the
source, at least 1 Vpp at the output at every corner, instead of setting the
amplitude from an ac run, and reads -57.6 dB at 1.019 Vpp at tt with 0.25 us
steps.

Active resistor linearity at ss_cold
------------------------------------

The split active resistor keeps its conductance within 17.6% of the
small-signal value at 50 mV a side at tt, but loses 23.2% at ss_cold (servo
block bench, schematic, the worse sign), against the plan's 20%. Each half's
current grows with the exponential of its terminal voltage over UT, measured
from the shared well T, so continuity at T gives I = IF tanh(V / 2 UT): 23% at
27 C and 29% at -20 C in pure weak inversion. The halves sit near an inversion
coefficient of 0.2, which helps a little. More inversion would mend it, but the
replica gate is already 158 mV above VSS at ss_cold against the plan's 150 mV
floor. Three attempts sensed the two ends A and B instead of T, since T rises by
UT ln cosh(V / 2 UT) as V grows (servo block and burst benches, schematic):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Loss at ss_cold
     - Burst recovery, tt / ff_hot
     - Why it failed
   * - XML1 split into two 1u/2u
     - 23.5%
     - not run
     - no gain, and Rs fell 21%
   * - two 0.3u/9u sensing devices, XML2 0.6u/9u, XML3 to XML5 4u/2u
     - 15.6%
     - 238 / 230 us
     - the current limit rose 30%, so the servos move further in a clipped
       burst and the three high-pass loops overshoot past 50 mV after it
   * - two 0.3u/4u sensing devices
     - 19.3%
     - 201 us / not run
     - the current limit rose 14%, with the same overshoot

The row ``servo_resistor_linearity`` stays open on the pending list.

Bias current over corners and the power row
-------------------------------------------

The bias outputs run 43% above tt at ff_hot and 27% below at ss_cold, more than
the 31% the budget assumed for ff_hot. With 1 uA in each branch at tt the chain
drew 76.7 uA at ff_hot, 101.3 uW against 100 uW (wake bench at ff_hot). RB is
now trimmed for 0.95 uA at tt, which gives 71.9 uA and 95.0 uW at ff_hot and
49.2 uA at tt (wake bench).

Power-up operating point in mismatch samples
--------------------------------------------

With 1 us steps the power-up transient stopped with a time step too small in
one mismatch sample of 30 at tt (sample 25), and with 2 us steps in another
(sample 19). The offset bench then took 0.5 us steps, later replaced by the
ordinary power-up transient of the note above, with which all 30 samples ran.

Distortion bench
----------------

The first THD bench took harmonics from ngspice's fft, which padded the 0.5 ms
record to a power of two, so bin 20 was no longer 40 kHz and the bench read
+6.8 dB. The bench now takes each harmonic from the mean of the output times a
cosine and a sine over 20 whole cycles, and reads -57.5 dB at 1.0 Vpp at tt.

CMFB margin of the drawn stage 1
--------------------------------

Extracted, stage 1's CMFB loop had 35.8 deg at tt against 54.2 deg on the
schematic (loops bench at tt). Removing all wiring capacitance from the
extracted netlist gave back 52.3 deg, removing that of the CMFB nodes alone
46.2 deg and that of the coupling between signal nets alone 48.3 deg; the cmfb
node (54 fF of wiring, which also reaches the eight gates of the start-up
detector's sink) cost 6 deg and the tail node 4 deg. Larger sense capacitors
across the 1 MOhm sense resistors move the sense network's zero down; 12 um
squares gave 49.9 to 52.2 deg at tt, ss_cold and ss_hot and 46.5 deg at ff_hot.

With the CMFB repair (0.49 pF sense capacitors and the mirror's low-pass) the
first drawing gave 43.6 deg at tt against 55.9 deg on the schematic. Removing the
wiring capacitance of one group of nets at a time showed the cmfb net worth
6.1 deg (an 87 um track between the tail and cmtail tracks), the cmref, cmsense
and cmhold trunks 4.2 deg (at 0.6 um pitch beside OUTP, firstp and detect), the
outputs and sense node 2.3 deg, and the first-stage outputs 0.9 deg. XMTC now
sits beside the input pair, which cuts the cmfb net to about 26 fF, the cmref and
cmsense trunks stand at least 1.2 um from any other, the channels put the
common-mode nets between bias nets with both output sides loaded alike, and a VDD
track separates cmsense from cmhold. The loop then has 50.5, 52.6, 50.7 and
48.0 deg at tt, ss_cold, ss_hot and ff_hot extracted (loops bench), still about
5 deg under the schematic.

Drawing stage 1
---------------

LVS refused the servo's estimated wire loads (cparasitic), which are ideal
elements, so the analog configuration reads the servo from a copy without them
that ``make layout`` writes. The gain bench first tied stage 2's input resistors
to VCM, where they pulled the bias cell's 500 kOhm divider along with the stage
outputs; they now return to a bench source at VDD/2, as stage 2's summing nodes
would hold them. The bias cell feeds the bench through an ``.include`` and is not
listed in the analog configuration, since a listed cell with no layout would hold
the row to the schematic. DRC found Metal1 pads of 0.45 um at the
drain vias (M1.d) and contacts in the guard rings' corners (Cnt.b). The planted
layout fault is built from the configuration's own folder of schematics, so that
its patch reaches the copy that is drawn.

Output common mode of the op-amps
---------------------------------

The CMFB's pair has diode loads on both sides and its reference side's current
is mirrored into the tail, so whatever share of the tail a corner or a mismatch
sample needs is bought by unbalancing the pair by that current over its gm.
That is a standing error: 30 to 40 mV at the extreme corners, and up to 87 mV in
mismatch samples. In stages 2 and 3 the diode-loaded path now sets a smaller
share (2 fixed tail units and the fast path), and a slow current-mirror OTA of
60 nA branches integrates the same error on 2 pF and sets the rest through one
more tail device; the common mode then settles at that OTA's own offset. The CMFB
loop's DC gain rose from 700 to 2700 to 43k to 400k. Stages 2 and 3 then held
within 2.6 mV at the four corners and seven crossings (wake bench) and within
5.3 mV in 30 samples at ss_cold and at ff_hot (offset bench), with stage 3's CMFB
margin 54.9 to 61.4 deg at the four corners and 45.7 deg at the ss_bcs_cold
crossing (loops bench), all on the schematic. A 3 pF integrator gave 50.5 deg
there, but the loops bench's power-up then stopped at ss_cold_high.

Stage 1 keeps one diode finger on the reference side and gives the other seven
the sense diode's gate through 1 MOhm of rppd and 1 pF of cap_cmim, so below
about 20 kHz the reference load is mostly a mirror of the sense side and the
error falls about eightfold, while above about 300 kHz it is a diode again. The
low-pass costs phase near the loop's 1 MHz crossover, which the sense capacitors,
now 0.49 pF instead of 0.12 pF, more than give back: 55.9, 58.3, 57.4 and
53.3 deg at tt, ss_cold, ss_hot and ff_hot on the schematic (loops bench).
Stage 1's common mode stayed within -14.0 to +10.9 mV over 30 samples at
ss_cold and at ff_hot (offset bench, schematic).

Start-up pull-ups at low supply
-------------------------------

The start-up detector of each op-amp swung rail to rail, so at low supply a
stage that could not yet hold its operating state was released, fell back and
was pulled up again, about 400 kHz at ss_cold between 0.6 and 0.85 V (hold
bench). In stages 2 and 3 a diode-connected PMOS on the detector node makes the
detector a mirror, so the pull-up is about 16 times the shortfall, at most
0.8 uA, and eases off as the stage comes up; with the supply held in steps they
toggle only in step with stage 1, and not at all at ff_hot. A copy of that op-amp
placed in stage 1's position, with the floating transducer on its inputs, still
toggled 83 times between 0.5 and 0.6 V at ff_hot; with half the mirror gain it
did not start the chain at ss_cold.

Stage 1's pull-up is now fed from 200 kOhm of rppd instead of a current source,
so it lifts the summing nodes only part of the way, and its switches are 1u/2u
(with 0.5 um the loops bench's power-up stopped at ss_cold). With the supply held
in 50 mV steps at ss_cold no detector toggled (schematic). On a 10 ms ramp at
ss_cold stage 1 still toggled 11 times between 0.840 and 0.845 V before it
settled, and with 250 kOhm the same burst moved to 0.896 V, so it follows the
release point. A detector with hysteresis from IB, the third attempt, toggled
43 to 65 times per step from 0.6 to 0.7 V, because the pulled-up outputs gave
the sense side enough current to clear its fixed release level. With the redrawn stage 1 in the chain, the hold bench read
no toggle at ss_cold but 69 at tt, 23 in each stage at the 0.75 V step (hold
bench, extracted stage 1, at commit b42e0a9). The start-up of stage 1 is not
monotonic yet and stays on the pending list.

Integrator inputs in a clipped burst
------------------------------------

A clipped stage output sits within 15 mV of VDD. There the follower that sets
the active resistor's gates runs out of headroom (at ss_cold, with T at 1.046 V,
XML1 keeps 4 mV across it), the gate of the two halves drops, and they conduct
9.2 nA one way against 3.5 nA the other, which pumps the integrator inputs up.
Each servo now has a clamp: two PMOS from AP and AN to VSS, with their gates one
NMOS VGS below VCM from a follower of their own. A gate on the CMFB tail nodes
followed OP and ON and fed the servo's output back to its input, so servo 3's
output grew during the burst. At 2 um length the clamp cost 15% of the DC loop
gain of servos 2 and 3 at ff_hot through its leak, so it is 8 um long with its
body at VDD. The burst row moved from 239 to 106 us at tt, from 299 to 164 us at
ss_cold, from 259 to 122 us at ss_hot, and from 185 to 211 us at ff_hot, where
the chain now crosses zero within 75 us and overshoots to +72 mV (burst bench,
schematic). Servo 3's integrator inputs reached 177 mV above VCM at ss_cold
against 377 mV before.

With the extracted stage 1 in the chain, and the burst bench powering up in the
same transient as its burst, the row reads 42.1, 131.9, 53.8 and 180.6 us at tt,
ss_cold, ss_hot and ff_hot (``signoff sim signoff/tacit_servo.toml burst
--corner tt,ss_cold,ss_hot,ff_hot`` at commit 8bf9425), with no DC at the source.
With the transducer's offset it was not met (see the note on burst recovery with
the source's offset).

Noise of the model at ff_hot
----------------------------

The model bench first took the flicker coefficient from the chain's noise at
1 kHz. There the servos' high pass shapes the input-referred noise, so at ff_hot
(corner 3.36 kHz) the density at 1 kHz was more than 40 times that at 40 kHz, the
white density came out negative and OpenVAF refused the parameter. The first fit
also let the flicker term add to the white at 40 kHz, so the model read 51.9
against the transistors' 40.1 nV/rtHz at tt. The bench now solves white and
flicker together through 10 kHz and 40 kHz, and puts all of it in flicker where
the two points fall faster than 1/f. The model then gives the transistors' noise
at 40 kHz at every corner (model bench, ``signoff sim signoff/tacit_servo.toml
model --corner ff_hot``: 42.04 against 42.04 nV/rtHz).

Distortion of the model's clip
------------------------------

The first model clipped each stage with a tanh at the burst's swing. Its first
long record at tt (model records on the parameters of the CI run of ca3b13b) gave
-35.8 dB of THD at 0.94 Vpp, where the thd bench gives -57.6 dB on the
transistors at 1 Vpp: a tanh bends from the origin, while the op-amps stay linear
until close to their swing. The clip now has a knee, and the model bench fits it
to the THD of a 0.515 mV tone that it runs through the transistor chain after
the burst.

Start-up of stage 1: wind-up of the CMFB low-pass
-------------------------------------------------

The hold bench on the schematic of stage 1 read 83 crossings at tt (all at the
0.75 V step) and 292 at ff_hot (0.6 and 0.65 V). The waveform at 0.75 V gives the
cause. While the stage rests low, the CMFB mirror's low-pass node (cmhold) winds
up from 0.41 to 0.51 V in about 4 us, until the tail share it sets lets the
pull-up tip the stage up. The outputs overshoot to about the supply, the detector
releases, the lagging cmhold then cuts the tail, and the outputs fall back through
VCM into the latched state, since the inputs follow them through Rf. The stage
falls back from its start-up overshoot. It does not lack an operating point: on a
slow falling supply it holds down to 0.63 V at tt, 0.72 V at ss_cold, 0.67 V at
ss_hot and 0.53 V at ff_hot.

These did not work, each on the hold bench (schematic):

- A slow release alone, with the 200 kOhm pull-up: toggles at 0.74 to 0.75 V at
  tt, and stage 2 toggled 8 to 12 times a step from 0.76 to 0.80 V, because the
  weak pull-up does not hold the pair through the CMFB's undershoot.
- A supply gate alone: with the pull-up held off for the whole wind-up and then
  let go, the first lift still failed up to 0.82 V at tt, 0.90 V at ss_hot and
  0.94 V at ss_cold, so a gate would need more than 0.95 V at ss_cold.
- 100 kOhm with a slow release and no gate: the relaxation moved down next to the
  static hold level (0.65 to 0.67 V at tt, 0.55 to 0.65 V at ff_hot).
- A PMOS comparator as the gate, overriding detect: soft at ff_hot, it leaked into
  detect and the stage fell back at 0.90 V.
- Hysteresis in the gate fed back from the pull-up node: the gate lagged the
  supply ramp and latched open from the start (toggles at 0.61 to 0.65 V at
  ff_hot).

A start-up with both has been simulated on the schematic only. It is not yet in
cells/opamp_ln.spice nor in the drawn stage 1, so the chain's rows still run the
old one. A supply gate (XMGA, an NMOS on VCM against 0.1 uA from
XMGP) feeds the pull-up through XMGT only above 0.79 V at tt, 0.86 V at ss_cold,
0.91 V at ss_hot and 0.76 V at ff_hot, where the stage holds itself with 0.13 to
0.23 V of margin, and the gate depends only on the supply and the bias, so it
closes no loop. XMDL limits the current that raises detect to 14 to 32 nA into
XCD (0.49 pF), which keeps the pull-up on for tens of microseconds, longer than
the wound-up CMFB needs to settle, and the pull-up resistors are 100 kOhm so the
pair stays on through the undershoot. On the schematic the hold bench read no
crossing at tt, ss_cold, ss_hot and ff_hot, and on the 10 ms ramp stage 1
released once (at 0.80 V at tt and 0.87 V at ss_cold), while stages 2 and 3
still engaged and released once or twice more within 30 us as stage 1 came up.

Drawn into a trial layout of stage 1 (the same cell, its new devices placed in
free ends of the rows, stage 1's own sign-off passing, CMFB margin 47.2 deg at
ff_hot and 51.7 deg at ss_cold), the hold bench read no crossing at ss_cold,
ss_hot and ff_hot, but 20 in each of stages 2 and 3 at tt at the 0.8 V step. The
gate has armed there (0.79 V at tt) before the drawn stage 1 can hold itself:
with its pull-up on, its outputs swing between 0.03 and 0.76 V every 9.5 us and
its detector stays under 0.19 V. The schematic holds at 0.8 V, and so does the
extracted stage without the wiring capacitance of the op-amp's inner nets. On
the 10 ms ramp at tt the wake_long bench did not finish within its 60 minutes,
while at ff_hot the chain had settled when the ramp ended. The
gate's threshold at tt needs more margin over the drawn stage's hold level
before the circuit can replace the present start-up.

A fresh review of the schematic circuit found it not monotonic. In a band of 2 to
16 mV of held supply at the gate's threshold (0.786 to 0.7925 V at tt, 0.856 to
0.858 V at ss_cold, 0.904 to 0.906 V at ss_hot, 0.758 V at ff_hot, and similar
bands at every crossing run) the whole chain relaxation-oscillates with a period
of 6.5 to 26 us: near its threshold the gate feeds the pull-up only in part,
stage 1 falls back with its pull-up still on, and the gate moves with the stage
through biasp, which XMGP shares with the loads, so it closes a loop after all.
In one of four mismatch samples at tt the band reached from 0.802 V to at least
0.86 V. The hold bench did not see it: stage 1's detector stays low throughout
and the detectors of stages 2 and 3 rest above half the supply at ss_hot and
ff_hot, so no detector crosses half the supply, and its 50 mV steps miss bands
this narrow. Leakage into the summing nodes in operation was at most 0.145 nA,
and 10 us, 100 us and 1 ms ramps and supply dips all ended in the operating
state. A gate that does not share biasp, with hysteresis that the stage cannot
move, and a hold bench that also counts the stages' output common mode crossing
VCM in fine steps around the threshold, are the next steps.


Burst recovery with the source's offset
---------------------------------------

The transducer can carry 10 mV of DC in either sign, and with it the burst row
failed: 230.0 us at ff_hot with +10 mV and 319.9 us at ss_cold with -10 mV
(the burst bench below with ``--at offset=10m,-10m`` on the circuit and layout
of commit 398bd6b, extracted stage 1 in the chain), where the bench with no DC
read 180.6 and 131.9 us. The burst
bench now takes the source's DC as the parameter ``offset``, and the project's
stretch row ``burst_recovery_offset`` runs it with +10 and -10 mV.

There were two causes. At ff_hot stage 1 stays linear through the burst, but
servo 1's active resistor is driven far into its current limit, so its output
ripples by about 40 mV at 40 kHz. The burst starts at a zero crossing, so the
ripple's mean sits half of that away from the standing correction and shifts
stage 1's output by about 5 mV for the length of the burst. The servo's
conductance in the burst falls to a few percent of its small-signal value, and
in 0.5 ms it takes back about a third of that shift, which it then holds
after the burst: servo 1 ended the burst 5.5 mV from its correction with no DC
at the source, 7.8 mV with +10 mV and 2.7 mV with -10 mV (schematic). Stages 2
and 3 multiply what this leaves at stage 1's output by 100, and the three high
pass loops overshoot. Both the ripple and the share taken back scale with the
loop's speed, so the error scales with its square.

At ss_cold the burst asks stage 1 for 1 V peak differential at 1.08 V. The
fixed sinks could not pull the low output below 0.3 V against Rf and stage 2's
input, so the output common mode sat above VCM and the CMFB's low-pass wound the
tail down. At every zero crossing the first stage's current then fell short of
its loads, all three stages dropped into their low state for about 3 us until
the start-up pull-ups lifted them, and each drop dragged the servos' outputs
and integrator inputs out of their OTAs' range. Servo 1 lost up to 110 mV of its
correction in a drop.

The fix has two parts.

- Stage 1's op-amp has a sink boost. A single-finger copy of each pull-up feeds
  a threshold current of its own bias and a diode, and twice the copy's excess
  is added to the other side's sink. The threshold is 1.3 times the rest
  current, so the boost is off in operation.
- Servos 2 and 3 integrate 1.5 times as fast as servo 1: 3.2 um halves and
  3 pF capacitors against servo 1's 3.6 um and 4 pF, which is unchanged. What
  servo 1 leaves at stage 1's output is then cleared sooner by the loops after
  it, and the servos hold 4 pF less cap_cmim than before. The chain's
  high-pass corner rose from 2.72 to 3.60 kHz at tt and from 3.35 to 4.44 kHz
  at ff_hot (ac bench, extracted stage 1 in the chain, CI runs of e361e3c and
  71a5734).

These did not work or were left out (burst bench with 0 or +/-10 mV, hold bench
with the supply held at low steps; schematic unless named):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
     - Why it failed
   * - fixed sinks of 10 units in place of 6
     - 4 us at ss_cold with -10 mV
     - 8 uW more at ff_hot, over the 100 uW row
   * - fixed sinks of 7 units
     - 433 to 466 us at ss_cold
     - the stage still dropped at every crossing; 8 units held, one unit of margin
   * - a quarter of the other side's pull-up current in each sink, no threshold
     - at most 111 us
     - the common-mode gain fell by a quarter and the CMFB loop lost 5 deg (14 deg
       with a half); at ss_cold the start-up detector still fired at each crossing
   * - an eighth of it
     - 157 us at ss_cold
     - the stage still dropped in part
   * - the threshold devices' gates on IB
     - 82 and 4 us at ss_cold
     - their drains swing in triode and fed the cmfb signal into IB: 5 deg less
   * - the servo speeds alone, servo 1 twice as slow
     - 291 us at ss_cold with -10 mV
     - the drops remained
   * - servo 1 slowed by 7.2 um halves alone (4 pF kept)
     - 33 us on the schematic, 229 us extracted, at tt with -10 mV
     - the centre tap's well and wiring capacitance is charged through half the
       current, and the drawn servo, whose two centre taps differ by 22 fF, drifted
   * - the boost with servo 1 twice as slow (4.8 um halves, 6 pF), servos 2 and 3
       as now
     - at most 103.2 us at the four corners (extracted)
     - the hold bench read 342 toggles at ff_hot against 247, stage 1 relaxing at
       the 0.7 V step as well, and 114 at ss_hot against 100
   * - the boost with servo 1 1.5 times as slow by 6 pF capacitors, or 1.33 times
       by 4.8 um halves, servos 2 and 3 as now
     - 66 us at ff_hot with +10 mV (6 pF, extracted)
     - the hold bench read 111 toggles at ss_hot in both, over a tenth above 100
   * - the boost alone
     - 224 us at ff_hot with +10 mV (extracted)
     - servo 1's lost correction remains

The hold bench's toggles are the cycles of stage 1's relaxation at the 0.6 to
0.8 V steps, and they moved by up to 2 between two runs whose source offset
differed by 0.1 mV (114 and 112 at ss_hot). With the fix (extracted stage 1 in
the chain, CI run of 71a5734) they read 71, 108 and 252 at tt, ss_hot and ff_hot
against 69, 100 and 247 before, and the burst bench read at most 165.4 us with
no DC and 181.6 us with +/-10 mV, both at ff_hot. The same run read the chain's
power at ff_hot 99.12 uW against 96.63 uW, the thd row -52.76 dB at ff_hot
against -55.88 dB, and stage 1's common-mode loop 46.82 deg at ff_hot against
48.08 deg.

With the boost, ngspice's own transient operating point (``optran``) stopped with
a time step too small in the ac and noise benches at tt and ff_hot, while an
ordinary transient of the same power-up ran. The ac, noise and loops benches
now power up in a 4 ms transient and start Newton from its end state, as the
offset bench does. The loops bench breaks stage 1's common-mode loop with the
pull-up copies on the forward side; left on the return side they read 40 deg.
