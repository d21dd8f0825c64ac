// RUBIS cathodic current driver, one channel: behavioural model for OpenVAF.
//
// Continuous-time only (OpenVAF compiles cross, timer, transition, idtmod and absdelay
// but computes them wrongly), so every switch is a smooth weight of its logic input.
// The defaults are the card of the typical corner (model/cards/tt.inc, tt, 3.3 V, 27 C);
// scripts/model_cards.py writes the cards and these defaults from the model bench's fit
// (make model-cards), and doc/model.md lists the fit of each corner.
//
// Terminals, in this order (the self-test bench instantiates them so):
//   out   electrode: sinks the held current in stimulation
//   dac   shared DAC line: looks like M1 diode-connected through the cascode in storage
//   flag  compliance flag, vss to vlogic
//   smp   1.2 V logic, high while S1 and Sdac are closed (the phase generator's p_dac)
//   stim  1.2 V logic, high while S2 is closed (p_out)
//   vdd   3.3 V supply (a tiny conductance only)
//   vss   ground

`include "constants.vams"
`include "disciplines.vams"

module rubis_model(out, dac, flag, smp, stim, vdd, vss);
    inout out, dac, flag, smp, stim, vdd, vss;
    electrical out, dac, flag, smp, stim, vdd, vss;
    // held current as a voltage: 1 V stands for i_fs
    electrical hold;

    // logic inputs
    parameter real vlogic = 1.2 from (0:inf);        // logic supply; the threshold is half of it (V)
    parameter real vsw = 0.03 from (0:inf);          // half width of a logic input's transition (V)

    // storage: the dac terminal and the held state (fitted: g_dac, v_dac, tau)
    parameter real i_fs = 500e-6 from (0:inf);       // full scale, the hold state's unit (A)
    parameter real g_dac = 0.000796255 from (0:inf); // slope of the dac current against V(dac) (S)
    parameter real v_dac = 0.718646;                 // V(dac) where that slope meets zero current (V)
    parameter real v_soft = 0.05 from (0:inf);       // rounding of the dac line's foot (V)
    parameter real tau = 3.92461e-08 from (0:inf);   // time constant of the held current in storage (s)
    parameter real droop = 0 from [0:inf);           // relative loss of the held current in hold (1/s);
                                                     // the droop bench: 0.006 %/ms at tt, 1.4 %/ms
                                                     // (droop = 14) at 31 uA and ff_hot

    // stimulation: copy, output resistance, compliance knee (fitted: all but v0 and i_min)
    parameter real e_copy = 0.00344834;              // relative error of the copy
    parameter real i_off = 1.75705e-08;              // offset of the copy (A)
    parameter real v0 = 1.5;                         // output voltage where the copy is fitted (V)
    parameter real rout = 2.05587e+08 from (0:inf);  // output resistance (ohm)
    parameter real vk0 = 0.0521448 from (0:inf);     // knee voltage at zero current (V)
    parameter real rk = 158.159 from [0:inf);        // knee voltage's growth with the current (ohm)
    parameter real nk0 = 3.17305 from [1:inf);       // sharpness of the knee at zero current
    parameter real nk1 = 11.1138 from [0:inf);       // sharpness's growth toward i_fs
    parameter real i_min = 100e-9 from (0:inf);      // below this held current the output fades (A)

    // compliance flag (fitted: loss_flag, p_flag)
    parameter real loss_flag = 0.0162124 from (0:1); // share lost by the knee where the flag is half
                                                     // way, at i_fs
    parameter real p_flag = 0.401299;                // growth of that share toward low currents
    parameter real n_flag = 10 from (0:inf);         // sharpness of the flag against the loss
    parameter real r_flag = 1e3 from (0:inf);        // output resistance of the flag (ohm)

    parameter real gmin = 1e-12 from [0:inf);        // conductance of every open or idle terminal (S)

    real w_smp, w_stim, u_dac, i_diode, i_hold, i_c, mag, s_on, i_lin, i_pos, v_knee, n_knee, u, kn;
    real loss, loss_th, f;

    analog begin
        // the logic inputs as weights from 0 to 1 around half the logic supply: a smooth
        // switch, since OpenVAF has no event functions
        w_smp = 0.5 * (1 + tanh((V(smp, vss) - vlogic / 2) / vsw));
        w_stim = 0.5 * (1 + tanh((V(stim, vss) - vlogic / 2) / vsw));

        // storage: Sdac and S1 close the DAC line onto the cascode drain x and M1's gate, so
        // the line sees M1 (in triode, drain held at vdn) diode-connected through M3: a
        // current that grows about linearly with V(dac) above a threshold. The softplus
        // rounds the foot, so the line never sees a kink or a negative current
        u_dac = (V(dac, vss) - v_dac) / v_soft;
        if (u_dac > 30)
            i_diode = g_dac * v_soft * u_dac;
        else
            i_diode = g_dac * v_soft * ln(1 + exp(u_dac));
        I(dac, vss) <+ w_smp * i_diode + gmin * V(dac, vss);

        // held current: in storage it follows the current that the DAC pushes into the
        // diode with the time constant tau (Cmem charged through the loop); outside storage
        // it stays, less droop (leakage of Cmem's switches). gmin keeps the node defined at
        // the operating point, and its decay (gmin / tau) is below 1e-4 per second
        I(hold) <+ ddt(tau * V(hold));
        I(hold) <+ w_smp * (V(hold) - i_diode / i_fs) + (1 - w_smp) * droop * tau * V(hold) + gmin * V(hold);
        i_hold = i_fs * V(hold);

        // copy: the stored current with its relative error and offset, the offset fading
        // out with the held current so that an empty channel sinks nothing
        mag = sqrt(i_hold * i_hold + i_min * i_min);
        s_on = i_hold / mag;
        i_c = i_hold * (1 + e_copy) + i_off * s_on;

        // output resistance: I = i_c (1 + (V - v0) / (rout i_c)), written so that it holds at
        // zero current too
        i_lin = i_c + s_on * (V(out, vss) - v0) / rout;

        // compliance knee: below v_knee S2, M3 and M1 leave saturation and the current
        // falls toward zero at V(out) = 0, like a resistor (v_knee / i_c) at full scale and
        // more like M1's triode parabola at low currents. u / (1 + u^n)^(1/n) is 1 well above
        // the knee, u well below it and smooth in between; v_knee grows with the current
        // through S2 and M3 (rk), and the corner sharpens with the current (nk1). The fit
        // takes settled levels: the transistors lose more while out moves, as the loop lags
        i_pos = sqrt(i_c * i_c + i_min * i_min);
        v_knee = vk0 + rk * i_pos;
        n_knee = nk0 + nk1 * i_pos / i_fs;
        u = V(out, vss) / v_knee;
        kn = u / pow(1 + pow(sqrt(u * u + 1e-6), n_knee), 1 / n_knee);
        I(out, vss) <+ w_stim * i_lin * kn + gmin * V(out, vss);

        // flag: the share of the current that the knee takes, against the share at which
        // the transistors' flag is half way (loss_flag at i_fs, growing as (i_fs / i)^p_flag
        // toward low currents, where vc reaches its trip later); a logistic in the log of
        // that ratio, low outside stimulation, from vlogic through r_flag
        loss = abs(1 - kn + 1e-15);
        loss_th = loss_flag * pow(i_fs / i_pos, p_flag);
        f = 0.5 * (1 + tanh(0.5 * n_flag * ln(loss / loss_th + 1e-30)));
        I(flag, vss) <+ (V(flag, vss) - vlogic * w_stim * f) / r_flag;

        // inputs and supply take only a tiny conductance, for convergence
        I(smp, vss) <+ gmin * V(smp, vss);
        I(stim, vss) <+ gmin * V(stim, vss);
        I(vdd, vss) <+ gmin * V(vdd, vss);
    end
endmodule
