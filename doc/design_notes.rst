Design notes
============

Each note records a failure met while designing the first-cut chain, its cause
and the fix. Figures are from the schematic, run with ``signoff sim`` on the
bench and corner named.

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
The cause of the pole has not been found and is on the pending list.

Active resistor linearity at ss_cold
------------------------------------

The split active resistor keeps its conductance within 16.4% of the
small-signal value at 50 mV a side at tt, but 21.5% at ss_cold, where the
replica gate is 154 mV above VSS. Moving the halves further into moderate
inversion would take the replica gate below 150 mV. This is open.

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
(sample 19). The offset bench now takes 0.5 us steps, with which all 30 samples
run (offset bench, tt, 30 samples).

Distortion bench
----------------

The first THD bench took harmonics from ngspice's fft, which padded the 0.5 ms
record to a power of two, so bin 20 was no longer 40 kHz and the bench read
+6.8 dB. The bench now takes each harmonic from the mean of the output times a
cosine and a sine over 20 whole cycles, and reads -57.5 dB at 1.0 Vpp at tt.
