`include "constants.vams"
`include "disciplines.vams"

// Internal nodes hold their state as a voltage across 1 S, so each node equation
// is a sum of terms in volts. OpenVAF has no module instances, so the chain is
// written flat from the same two macros as the single stage and servo.

// stage, in differential volts
//   pole + d(pole)/dt / (2 pi fin) = vin + noise
//   amp + d(amp)/dt / (2 pi fp) = -g (pole + vos + inject)
//   vout = amp / (1 + |amp / (2 clip)|^knee)^(1 / knee), split evenly about vcm
// The small term under the power keeps its derivative finite at amp = 0.
`define CLIPPED(amp, clip, knee) \
    ((amp) / pow(1 + pow((amp) * (amp) / (4 * (clip) * (clip)) + 1e-18, (knee) / 2), 1 / (knee)))

`define STAGE(inp, inn, outp, outn, vcm, pole, amp, inject, g, fp, fin, rin, clip, knee, vos, white, kf, af, white_name, flicker_name) \
    I(inp, vcm) <+ V(inp, vcm) / (rin); \
    I(inn, vcm) <+ V(inn, vcm) / (rin); \
    I(pole) <+ V(pole) - V(inp, inn) + ddt(V(pole)) / (`M_TWO_PI * (fin)); \
    I(pole) <+ white_noise(white, white_name) + flicker_noise(kf, af, flicker_name); \
    I(amp) <+ V(amp) + (g) * (V(pole) + (vos) + (inject)) + ddt(V(amp)) / (`M_TWO_PI * (fp)); \
    V(outp) <+ V(vcm) + `CLIPPED(V(amp), clip, knee) / 2; \
    V(outn) <+ V(vcm) - `CLIPPED(V(amp), clip, knee) / 2;

// servo, with rs = vlin / ilim, cs = tau / rs and rleak = a0 rs / (g k)
//   cs d(state)/dt = ilim tanh((vout - vsos) / vlin) - state / rleak
`define SERVO(sensep, sensen, state, vsos, cs, rleak, ilim, vlin) \
    I(state) <+ ddt((cs) * V(state)) + V(state) / (rleak) \
                - (ilim) * tanh((V(sensep, sensen) - (vsos)) / (vlin));

module gain_stage(INP, INN, OUTP, OUTN, SERVOP, SERVON, VCM);
    inout INP, INN, OUTP, OUTN, SERVOP, SERVON, VCM;
    electrical INP, INN, OUTP, OUTN, SERVOP, SERVON, VCM;
    electrical pole, amp;

    parameter real g = 10 from (0:inf);
    parameter real fp = 1M from (0:inf);
    parameter real fin = 10M from (0:inf);
    parameter real rin = 20k from (0:inf);
    parameter real clip = 0.25 from (0:inf);
    parameter real knee = 2 from [1:inf);
    parameter real vos = 0;
    parameter real white = 0 from [0:inf);
    parameter real kf = 0 from [0:inf);
    parameter real af = 1 from (0:inf);

    analog begin
        `STAGE(INP, INN, OUTP, OUTN, VCM, pole, amp, V(SERVOP, SERVON),
               g, fp, fin, rin, clip, knee, vos, white, kf, af, "white", "flicker")
    end
endmodule

// The output is the injection referred to the stage input, k times the integrator.
// The stage adds it to its input, so its own inversion makes the loop negative.
module dc_servo(SP, SN, OP, ON, VCM);
    inout SP, SN, OP, ON, VCM;
    electrical SP, SN, OP, ON, VCM;
    electrical state;

    parameter real g = 10 from (0:inf);
    parameter real k = 0.05 from (0:inf);
    parameter real tau = 50u from (0:inf);
    parameter real a0 = 20 from (0:inf);
    parameter real ilim = 5n from (0:inf);
    parameter real vlin = 50m from (0:inf);
    parameter real vsos = 0;

    real rs, cs, rleak;

    analog begin
        rs = vlin / ilim;
        cs = tau / rs;
        rleak = a0 * rs / (g * k);

        `SERVO(SP, SN, state, vsos, cs, rleak, ilim, vlin)
        V(OP) <+ V(VCM) + k * V(state) / 2;
        V(ON) <+ V(VCM) - k * V(state) / 2;
    end
endmodule

module receive_chain(INP, INN, OUTP, OUTN, VCM, VDD, VSS);
    inout INP, INN, OUTP, OUTN, VCM, VDD, VSS;
    electrical INP, INN, OUTP, OUTN, VCM, VDD, VSS;
    electrical out1p, out1n, out2p, out2n;
    electrical pole1, amp1, state1, pole2, amp2, state2, pole3, amp3, state3;

    parameter real rvcm = 500k from (0:inf);

    parameter real g1 = 10 from (0:inf);
    parameter real fp1 = 1M from (0:inf);
    parameter real fin1 = 10M from (0:inf);
    parameter real rin1 = 20k from (0:inf);
    parameter real clip1 = 0.25 from (0:inf);
    parameter real knee1 = 2 from [1:inf);
    parameter real vos1 = 0;
    parameter real white1 = 0 from [0:inf);
    parameter real kf1 = 0 from [0:inf);
    parameter real af1 = 1 from (0:inf);
    parameter real k1 = 0.05 from (0:inf);
    parameter real tau1 = 50u from (0:inf);
    parameter real a01 = 20 from (0:inf);
    parameter real ilim1 = 5n from (0:inf);
    parameter real vlin1 = 50m from (0:inf);
    parameter real vsos1 = 0;

    parameter real g2 = 10 from (0:inf);
    parameter real fp2 = 1M from (0:inf);
    parameter real fin2 = 1M from (0:inf);
    parameter real rin2 = 100k from (0:inf);
    parameter real clip2 = 0.25 from (0:inf);
    parameter real knee2 = 2 from [1:inf);
    parameter real vos2 = 0;
    parameter real white2 = 0 from [0:inf);
    parameter real kf2 = 0 from [0:inf);
    parameter real af2 = 1 from (0:inf);
    parameter real k2 = 0.05 from (0:inf);
    parameter real tau2 = 50u from (0:inf);
    parameter real a02 = 20 from (0:inf);
    parameter real ilim2 = 5n from (0:inf);
    parameter real vlin2 = 50m from (0:inf);
    parameter real vsos2 = 0;

    parameter real g3 = 10 from (0:inf);
    parameter real fp3 = 1M from (0:inf);
    parameter real fin3 = 1M from (0:inf);
    parameter real rin3 = 100k from (0:inf);
    parameter real clip3 = 0.25 from (0:inf);
    parameter real knee3 = 2 from [1:inf);
    parameter real vos3 = 0;
    parameter real white3 = 0 from [0:inf);
    parameter real kf3 = 0 from [0:inf);
    parameter real af3 = 1 from (0:inf);
    parameter real k3 = 0.05 from (0:inf);
    parameter real tau3 = 50u from (0:inf);
    parameter real a03 = 20 from (0:inf);
    parameter real ilim3 = 5n from (0:inf);
    parameter real vlin3 = 50m from (0:inf);
    parameter real vsos3 = 0;

    real rs1, cs1, rleak1, rs2, cs2, rleak2, rs3, cs3, rleak3;

    analog begin
        // common mode at mid-supply, high impedance like the bias block
        I(VCM) <+ (V(VCM) - (V(VDD) + V(VSS)) / 2) / rvcm;

        rs1 = vlin1 / ilim1;
        cs1 = tau1 / rs1;
        rleak1 = a01 * rs1 / (g1 * k1);
        rs2 = vlin2 / ilim2;
        cs2 = tau2 / rs2;
        rleak2 = a02 * rs2 / (g2 * k2);
        rs3 = vlin3 / ilim3;
        cs3 = tau3 / rs3;
        rleak3 = a03 * rs3 / (g3 * k3);

        `STAGE(INP, INN, out1p, out1n, VCM, pole1, amp1, k1 * V(state1),
               g1, fp1, fin1, rin1, clip1, knee1, vos1, white1, kf1, af1, "white1", "flicker1")
        `SERVO(out1p, out1n, state1, vsos1, cs1, rleak1, ilim1, vlin1)

        `STAGE(out1p, out1n, out2p, out2n, VCM, pole2, amp2, k2 * V(state2),
               g2, fp2, fin2, rin2, clip2, knee2, vos2, white2, kf2, af2, "white2", "flicker2")
        `SERVO(out2p, out2n, state2, vsos2, cs2, rleak2, ilim2, vlin2)

        `STAGE(out2p, out2n, OUTP, OUTN, VCM, pole3, amp3, k3 * V(state3),
               g3, fp3, fin3, rin3, clip3, knee3, vos3, white3, kf3, af3, "white3", "flicker3")
        `SERVO(OUTP, OUTN, state3, vsos3, cs3, rleak3, ilim3, vlin3)
    end
endmodule
