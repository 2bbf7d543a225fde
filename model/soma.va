// --------------------------------------------------------------------------------------------
// soma.va: behavioural model of the soma, for OpenVAF
// --------------------------------------------------------------------------------------------
// soma: behavioural model of the integrate-and-fire soma, for OpenVAF (compiled by `make model`).
//
// Rate law that it reproduces (f in Hz, I the synapse current into IN):
//
//     f = I / (Q + I*T0)
//     Q  = cf * (VREF + vstart - vthr - voff)
//     T0 = tcmp + tfire_int + t0loop
//
// Parameters, each from figures of a block bench at the same corner (benches/model.py derives them):
//   cf        the ramp's capacitance, 1 nA over CO's slope, the slope fitted over the last 50 mV of
//             the ramp before a 0.1 V threshold (int_reset: the integrator reset by the real one-shot
//             and boosters, the comparator's input on CO; ir_cf_eff_pf)
//   vstart    the ramp's start at zero current, minus VREF: the line fitted at 1 nA, extrapolated
//             back to INT's rise (ir_vext_1na_mv), less the I-dependent part (1 nA * t0loop / cf)
//   t0loop    the I-dependent part of the ramp's charge, as time: (Q(10 nA) - Q(1 nA)) / 9 nA, each
//             Q = that current's ramp capacitance * (its start - vthr - voff) (int_reset); it holds
//             what the end of the reset leaves on IN and CO that grows with the current
//   vthr      the threshold, VTHR of the divider at the chosen code (threshold)
//   voff      comparator offset, positive = fires early while CO is above VTHR (comparator)
//   tcmp      comparator delay (comparator)
//   tfire_int FIRE rising to INT rising at 1 nA: the reset as the integrator sees it (int_reset)
//   csyn      is the bench's, outside the model (IN's port carries it)
//
// Every element is continuous (ddt, tanh, conductances, capacitors); no events, timers or delays.
// Blocks:
//   integrator  Cf from IN to CO; the OTA (transconductance gm, gain a0, both model settings) drives
//               CO from IN. The capacitor is cf less the finite gain's share (cfi below), so that CO
//               falls at I/cf with the bench's csyn on IN.
//   comparator  CO through a first-order lag of time constant tcmp (a ramp arrives tcmp late),
//               then a tanh of width vs about vthr + voff: state FIRE, 0..1.
//   one-shot    a smooth set-reset latch RST: set by FIRE while the timer is at rest, cleared when
//               the timer W, which rises at a constant rate while RST is high, reaches half its
//               range after thold = tfire_int + t0loop. While RST is high (rs, a steep step of
//               it), S_sh (IN to CO) and S_ref
//               (CO to VREF + vstart) close through gsw: Cf is emptied, and the synapse current
//               of that time is dumped, which is the dead time. The timer falls back with trearm,
//               and blocks a new set until it is below a fifth of its range.
//   spike       SPIKE = VDD * rs.
// The OTA's trip is placed where the reset leaves IN (at CO's start, so Cf starts empty):
// vtrip = vstart*(1 + 1/a0) above VREF.
// ---- module and ports ---------------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

module soma(IN, SPIKE, VREF, VDD, VSS, CO, FIRE, RST);
    inout IN, SPIKE, VREF, VDD, VSS, CO, FIRE, RST;
    electrical IN, SPIKE, VREF, VDD, VSS, CO, FIRE, RST;
    electrical vf, w;

    // ---- parameters -----------------------------------------------------------------------------
    // block figures
    parameter real cf = 0.9e-12 from (0:inf);
    parameter real csyn = 0.2e-12 from [0:inf);
    parameter real vstart = 0.0 from (-0.1:0.1);
    parameter real t0loop = 0.0 from (-5e-6:5e-6);
    parameter real vthr = 0.1 from (0:0.3);
    parameter real voff = 0.0 from (-0.05:0.05);
    parameter real tcmp = 0.15e-6 from (0:10e-6);
    parameter real tfire_int = 0.55e-6 from (0:10e-6);
    // model settings (not figures): OTA gain (high: the ramp's capacitance is the figure cf),
    // OTA transconductance (high, so that the I/gm step of IN after
    // a reset is negligible and the I-dependent residue is t0loop's alone), switch conductance,
    // the comparator's tanh width, the latch's time constant, the timer's fall
    parameter real a0 = 1e4 from (1:inf);
    parameter real gm = 100e-6 from (0:inf);
    parameter real gsw = 1e-4 from (0:inf);
    parameter real vs = 0.1e-3 from (0:inf);
    parameter real tl = 2e-9 from (0:inf);
    parameter real trearm = 100e-9 from (0:inf);

    // ---- state and helper -----------------------------------------------------------------------
    real cfi, vtrip, thold, x, r, rs, d, armed, set, ror, wdot;

    analog function real sig;   // smooth step: 0 below -width, 1 above +width
        input u, width;
        real u, width;
        sig = 0.5 * (1.0 + tanh(u / width));
    endfunction

    // ---- behaviour ------------------------------------------------------------------------------
    analog begin
        // CO's slope is I / (cfi*(1 + 1/a0) + csyn/a0): cfi makes it I / cf
        cfi = (cf - csyn / a0) / (1.0 + 1.0 / a0);
        vtrip = vstart * (1.0 + 1.0 / a0);
        thold = tfire_int + t0loop;

        // ---- integrator: charge on Cf and on IN, the OTA driving CO
        I(IN, CO) <+ ddt(cfi * V(IN, CO));
        I(CO, VSS) <+ gm * (V(IN, VREF) - vtrip) + gm / a0 * V(CO, VREF);

        // ---- comparator: lag tcmp, then a tanh about vthr + voff (FIRE high as CO falls through it)
        I(vf, VSS) <+ ddt(tcmp * V(vf, VSS)) + V(vf, CO);
        x = sig(vthr + voff - V(vf, VSS), vs);

        // ---- one-shot: latch RST (state r), timer w
        r = V(RST, VSS) / max(V(VDD, VSS), 0.1);
        d = sig(V(w, VSS) - 0.5, 0.01);              // timer done: clears the latch
        armed = 1.0 - sig(V(w, VSS) - 0.2, 0.01);    // timer at rest: a FIRE may set it
        set = x * armed;
        ror = (1.0 - d) * (set + r - set * r);        // (set OR r) AND NOT done
        I(RST, VSS) <+ ddt(tl * V(RST, VSS)) + V(RST, VSS) - V(VDD, VSS) * sig(ror - 0.5, 0.05);
        // the timer charges while the latch is high and discharges only once it is low; in
        // between it holds, so that the clearing latch cannot meet a falling timer half-way (a
        // timer driven by r itself held both at a stable middle state in the first runs)
        wdot = sig(r - 0.5, 0.05) * 0.5 / thold - (1.0 - sig(r - 0.1, 0.02)) * V(w, VSS) / trearm;
        I(w, VSS) <+ ddt(V(w, VSS)) - wdot;

        // ---- reset switches: S_sh empties Cf, S_ref writes the ramp's start on CO. Their gates
        // follow the latch through a steep step (rs) at r = 0.75, past the latch's own
        // regeneration point (0.5). A conductance proportional to r itself, at r = 5e-5, carried
        // the whole 1 nA and stalled the ramp at the threshold; a step at 0.5 let S_ref lift CO
        // (and so release the comparator) while the latch was still deciding, and one FIRE in
        // eight at 383 pA (tt, trimmed code) ended in a half-set latch, CO 20 mV up, no spike.
        rs = sig(r - 0.75, 0.03);
        I(IN, CO) <+ gsw * rs * V(IN, CO);
        I(CO, VREF) <+ gsw * rs * (V(CO, VREF) - vstart);

        // ---- time step: the reset and the threshold's neighbourhood resolved (a step bound, no
        // event): without it a 100 pA run stepped over a whole reset
        if (rs > 1e-4 || V(w, VSS) > 1e-3 || x > 1e-4)
            $bound_step(min(thold, tcmp) / 50);
        else if (abs(V(vf, VSS) - vthr - voff) < 0.01)
            $bound_step(tcmp / 10);

        // ---- outputs
        V(FIRE, VSS) <+ V(VDD, VSS) * x;
        V(SPIKE, VSS) <+ V(VDD, VSS) * rs;
    end
endmodule
