Behavioural model
=================

The model describes the receive channel as three inverting gain stages in a
row, each with its own DC servo, in Verilog-A for OpenVAF (models/tacit_servo.va,
compiled by ``make model`` into build/tacit_servo.osdi). It is continuous in time
and smooth everywhere, so ngspice converges through clipping. Signals are
differential and the outputs sit symmetrically about VCM.

The model bench (benches/model.py) takes its parameters from the transistor
chain at the corner it runs at, through the same netlists as every chain row
(stage 1 extracted), and then runs the model there. The tests below use round
numbers.

Modules
-------

================  ============================  ==============================================
Module            Ports                         Contents
================  ============================  ==============================================
gain_stage        INP INN OUTP OUTN SERVOP      one stage with its input pole, closed-loop
                  SERVON VCM                    pole, offset, noise and clip
dc_servo          SP SN OP ON VCM               one servo integrator with its slew limit,
                                                leak and offset
receive_chain     INP INN OUTP OUTN VCM VDD     the whole chain, with the ports of the
                  VSS                           tacit_servo cell
================  ============================  ==============================================

OpenVAF cannot place one module inside another, so receive_chain is written flat
from the same two macros (STAGE and SERVO) as the single modules. A deck loads
the model with ``pre_osdi`` in its control block, whose path is taken relative
to the deck, and places the chain as an N device with a ``.model`` card of type
receive_chain. A plain ``osdi`` command in the control block comes too late,
because the netlist has been read by then.

Equations
---------

For each stage, with vin the differential input, inject the servo's injection
referred to the stage input and n the input-referred noise::

  pole + d(pole)/dt / (2 pi fin) = vin + n
  amp  + d(amp)/dt  / (2 pi fp)  = -g (pole + vos + inject)
  vout = amp / (1 + |amp / (2 clip)|^knee)^(1 / knee)

The clip is flat at 2 clip and, for a knee of 2 or more, linear to within
(amp / 2 clip)^knee / knee below it. A tanh clip (about a knee of 2) gave -36 dB
of THD at 1 Vpp where the transistors give -58 dB, so the knee is fitted too.
Each input pin is loaded by rin to VCM, and n has the density
white + kf / f^af (V^2/Hz), which .noise sees. For each servo, with
rs = vlin / ilim, cs = tau / rs and rleak = a0 rs / (g k)::

  cs d(state)/dt = ilim tanh((vout - vsos) / vlin) - state / rleak
  inject = k state

In small signal a stage is::

  H(s) = -g / (1 + s/(2 pi fin)) / (1 + s/(2 pi fp) + g k / (s tau + g k / a0))

with its high-pass corner near g k (1 + 1/a0) / (2 pi tau), and at DC
vout = (a0 vsos - g (vin + vos)) / (1 + a0), so the chain's output offset is set
mainly by the last servo's vsos. Above vlin the active resistor limits at ilim
and the servo output slews at ilim / cs = vlin / tau. VCM is (VDD + VSS) / 2
behind rvcm, as in the bias cell's divider. Internal nodes hold their state as a
voltage across 1 S, and every node has a DC path.

Parameters
----------

receive_chain takes every stage parameter with the stage number appended (g1,
fp1, ... vsos3; a0 becomes a01, a02 and a03).

=====  ======  ====================================================
Name   Unit    Meaning
=====  ======  ====================================================
g      1       closed-loop gain, magnitude
fp     Hz      closed-loop pole of the op-amp
fin    Hz      input pole of the source or previous stage
rin    Ohm     input resistance per side to VCM
clip   V       output swing per side about VCM
knee   1       sharpness of the clip, at least 1
vos    V       input-referred offset of the stage
white  V^2/Hz  input-referred white noise density
kf     V^2     flicker coefficient, density kf / f^af
af     1       flicker exponent
k      1       injection ratio referred to the stage input (g k = Rf / Rinj)
tau    s       servo integrator time constant rs cs
a0     1       DC loop gain of the servo
ilim   A       current limit of the active resistor
vlin   V       linear range of the active resistor
vsos   V       input offset of the servo integrator
rvcm   Ohm     output resistance of VCM
=====  ======  ====================================================

Parameters from the transistors
-------------------------------

The bench runs the transistor chain three times at its corner: a 4 ms power-up,
then from its end state (as ``.nodeset``) an ac sweep from 0.1 Hz to 10 MHz,
``.noise`` at 40 kHz and 10 kHz and the operating points with +10 and -10 mV at
the source, and the burst row's 0.5 ms, 100 mV burst after a 2 ms power-up,
followed from 3.7 ms by the thd bench's 0.515 mV tone.
From these it sets:

=====================  ===========================================================
Parameter              From
=====================  ===========================================================
g, fp, tau, a0         each stage's transfer (its output over its input in the ac
                       sweep): g at 40 kHz, fp and tau by matching the model's
                       3 dB corners to the stage's, a0 from the gain at 0.1 Hz
k                      g k = Rf / Rinj, from the lengths of the stage's resistors
rin                    stage 1's input divider with the 1 kOhm source at 1 kHz
white, kf (stage 1)    the chain's input-referred noise at 40 kHz and 10 kHz, less
                       the source's 4kTR, referred to stage 1's input; stages 2
                       and 3 are noiseless in the model
clip                   half of each stage's largest differential output in the
                       burst
knee                   one value for the three stages, by bisection, so that the
                       three stages' static curves, driven to the tone's output
                       amplitude, give the THD (harmonics 2 to 6) of the
                       transistor chain's last ten cycles of the tone
vsos (stage 3)         the mean of the outputs with +10 and -10 mV at the source
vlin                   one value for the three servos, by bisection, so that the
                       model's recovery from the burst equals the transistors'
fin, ilim, vos         fin is 1 GHz (the stage's own poles are in fp), ilim
                       cancels once tau and vlin are set, and the stages'
                       offsets are zero at the nominal corners
=====================  ===========================================================

It prints model.hp_error_pct (the model chain's high-pass corner against the
transistor chain's in the same ac sweep) and model.ping_gain_db (the last echo of
a 20 ms ping train: five pings 4 ms apart, each a 0.2 ms, 100 mV transmit burst
that clips the chain and a 0.6 ms, 0.3 mV echo 1.8 ms after it, measured over its
last five cycles), and beside them the model's and the transistors' noise at
40 kHz, output offsets with +10 and -10 mV at the source, burst recovery, and
the tone's output amplitude and THD (the model's from a run of its own). The
fitted parameters are written to parameters.inc in the run folder.

Tests
-----

tests/test_model.py compiles the model, runs the decks in tests/cases/model with
round-number parameters (tests/cases/model/chain.inc) and compares every printed
figure with the same equations evaluated in Python (tests/model_reference.py):
transfer functions for ac and noise, a bisection for the operating point, and a
Runge-Kutta integration at 10 ns for the burst and the echo. The decks are the
chain's ac response, its noise at 40 and 2 kHz, its output offset with +10 and
-10 mV at the source, a 0.5 ms, 100 mV burst with its recovery, a clipped
transmit burst followed by a 0.3 mV echo, and the chain built from the single
modules. Twelve broken copies of the model (a servo or stage of the wrong sign,
a pole, tau, leak, clip, noise or slew doubled, the knee ignored, an offset of
the wrong sign) are each caught by at least one deck. tests/test_model_bench.py checks the bench's
fitting and reading code on responses and records with known answers.
