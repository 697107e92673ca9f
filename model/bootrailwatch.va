// ----------------------------------------------------------------------------
// bootrailwatch.va  behavioural model of the brown-out monitor
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module bootrailwatch(vdd, vss, trim4, trim3, trim2, trim1, trim0, clear, flag);
    inout vdd, vss, trim4, trim3, trim2, trim1, trim0, clear, flag;
    electrical vdd, vss, trim4, trim3, trim2, trim1, trim0, clear, flag;
    electrical n0, b1, b4, trip, vlatch, pending;

    // ------------------------------------------------------------------------
    // Divider: share of the rail at sense for each code, and at bias
    // ------------------------------------------------------------------------

    parameter real ratio0  = 0.06 from (0:1);
    parameter real ratio1  = 0.06 from (0:1);
    parameter real ratio2  = 0.06 from (0:1);
    parameter real ratio3  = 0.06 from (0:1);
    parameter real ratio4  = 0.06 from (0:1);
    parameter real ratio5  = 0.06 from (0:1);
    parameter real ratio6  = 0.06 from (0:1);
    parameter real ratio7  = 0.06 from (0:1);
    parameter real ratio8  = 0.06 from (0:1);
    parameter real ratio9  = 0.06 from (0:1);
    parameter real ratio10 = 0.06 from (0:1);
    parameter real ratio11 = 0.06 from (0:1);
    parameter real ratio12 = 0.06 from (0:1);
    parameter real ratio13 = 0.06 from (0:1);
    parameter real ratio14 = 0.06 from (0:1);
    parameter real ratio15 = 0.06 from (0:1);
    parameter real ratio16 = 0.06 from (0:1);
    parameter real ratio17 = 0.06 from (0:1);
    parameter real ratio18 = 0.06 from (0:1);
    parameter real ratio19 = 0.06 from (0:1);
    parameter real ratio20 = 0.06 from (0:1);
    parameter real ratio21 = 0.06 from (0:1);
    parameter real ratio22 = 0.06 from (0:1);
    parameter real ratio23 = 0.06 from (0:1);
    parameter real ratio24 = 0.06 from (0:1);
    parameter real ratio25 = 0.06 from (0:1);
    parameter real ratio26 = 0.06 from (0:1);
    parameter real ratio27 = 0.06 from (0:1);
    parameter real ratio28 = 0.06 from (0:1);
    parameter real ratio29 = 0.06 from (0:1);
    parameter real ratio30 = 0.06 from (0:1);
    parameter real ratio31 = 0.06 from (0:1);
    parameter real bias_ratio = 0.5 from (0:1);

    // ------------------------------------------------------------------------
    // Input stage: nfet on sense against the load from vlatch, gate on bias
    // ------------------------------------------------------------------------

    // Both currents are EKV interpolations, balanced at the fold, where n0
    // has fallen v_switch below vlatch.
    parameter real vt_n       = 0.4     from (-1:2);
    parameter real slope_n    = 1.3     from (0:inf);
    parameter real vt_p       = 0.9     from (-1:2);
    parameter real slope_p    = 1.3     from (0:inf);
    parameter real log_ratio  = 0.0;
    parameter real current_n  = 1e-9    from (0:inf);
    parameter real v_drain    = 5.0     from (0:inf);
    parameter real v_switch   = 0.1     from (0:inf);
    parameter real speed_rail = 1.45    from (0:inf);
    parameter real speed_volt = 1.0     from (0:inf);
    parameter real cap_n0     = 1e-12   from (0:inf);

    // mismatch of one part, referred to sense
    (*type="instance"*) parameter real offset = 0.0;

    // ------------------------------------------------------------------------
    // First inverter and feedback
    // ------------------------------------------------------------------------

    // The inverter's pfet on n0 meets a leaking pull-down of one hundred
    // times its width, so b1 charges from that leakage alone near the fold.
    // The pfet's current is bounded at on_ratio times the leakage, and the
    // feedback's current_fb is far below MNF's own, which keeps the snap
    // within the solver's reach; the chain still sets the latch once b1
    // passes its threshold.
    parameter real current_b1  = 1e-12   from (0:inf);
    parameter real cap_b1      = 500e-15 from (0:inf);
    parameter real slope_b1    = 1.3     from (0:inf);
    parameter real vt_b1       = 0.4     from (0:2);
    parameter real on_ratio    = 1e3     from (1:inf);
    parameter real current_fb  = 2e-10   from (0:inf);
    parameter real slope_fb    = 1.3     from (0:inf);
    parameter real vt_fb       = 0.5     from (0:2);
    parameter real g_clear     = 1e-6    from (0:inf);

    // ------------------------------------------------------------------------
    // Chain, latch, restorer and power-on set
    // ------------------------------------------------------------------------

    parameter real tap_ratio   = 0.95    from (0:1];
    parameter real chain_share = 0.375   from (0:1);
    parameter real tau_chain   = 10e-6   from (0:inf);
    parameter real tau_trip    = 1e-6    from (0:inf);
    parameter real tau_latch   = 2e-6    from (0:inf);
    parameter real swing       = 0.01    from (0:inf);
    parameter real r_flag      = 10e3    from (0:inf);
    parameter real g_state     = 1e-6    from (0:inf);
    parameter real v_reset     = 1.1     from (0:inf);
    parameter real swing_reset = 1e-3    from (0:inf);
    parameter real tau_power   = 100e-9  from (0:inf);

    real rail, code, ratio, sense, bias, ut, scale, armed, cleared;
    real drive_n, drive_p, drain_share, current_up, current_down;
    real drive_b1, current_pull_up, current_pull_down, current_feedback;
    real supply_chain, chain_target, nor_target, trip_target, latch_target, flag_target;
    real above_reset, power_done, power_set;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40.0)
                softplus = x;
            else
                softplus = ln(1.0 + exp(x));
        end
    endfunction

    // Current through a channel against its drain-source voltage in
    // thermal voltages; a reversed channel carries at most the same current
    // the other way.
    analog function real drain_factor;
        input x;
        real x;
        begin
            if (x >= 0.0)
                drain_factor = 1.0 - exp(-x);
            else
                drain_factor = exp(max(x, -40.0)) - 1.0;
        end
    endfunction

    analog function real share_high;
        input x, width;
        real x, width;
        begin
            share_high = 0.5 * (1.0 + tanh(x / width));
        end
    endfunction

    analog begin
        rail = V(vdd, vss);
        ut   = $vt;

        // trim code from the pins, each bit high above half the rail
        code = 0;
        if (V(trim0, vss) > rail / 2) code = code + 1;
        if (V(trim1, vss) > rail / 2) code = code + 2;
        if (V(trim2, vss) > rail / 2) code = code + 4;
        if (V(trim3, vss) > rail / 2) code = code + 8;
        if (V(trim4, vss) > rail / 2) code = code + 16;

        case (code)
            0:       ratio = ratio0;
            1:       ratio = ratio1;
            2:       ratio = ratio2;
            3:       ratio = ratio3;
            4:       ratio = ratio4;
            5:       ratio = ratio5;
            6:       ratio = ratio6;
            7:       ratio = ratio7;
            8:       ratio = ratio8;
            9:       ratio = ratio9;
            10:      ratio = ratio10;
            11:      ratio = ratio11;
            12:      ratio = ratio12;
            13:      ratio = ratio13;
            14:      ratio = ratio14;
            15:      ratio = ratio15;
            16:      ratio = ratio16;
            17:      ratio = ratio17;
            18:      ratio = ratio18;
            19:      ratio = ratio19;
            20:      ratio = ratio20;
            21:      ratio = ratio21;
            22:      ratio = ratio22;
            23:      ratio = ratio23;
            24:      ratio = ratio24;
            25:      ratio = ratio25;
            26:      ratio = ratio26;
            27:      ratio = ratio27;
            28:      ratio = ratio28;
            29:      ratio = ratio29;
            30:      ratio = ratio30;
            default: ratio = ratio31;
        endcase

        sense   = ratio * rail - offset;
        bias    = bias_ratio * rail;
        cleared = share_high(V(clear, vss) - rail / 2, swing);
        armed   = 1.0 - cleared;

        // stage currents, balanced at the fold
        // The load's drain factor is taken relative to its value at the
        // fold, so the stage's balance is the fold that the fit reads.
        scale        = current_n * exp((rail - speed_rail) / speed_volt);
        drive_n      = softplus((sense - vt_n) / (2.0 * slope_n * ut));
        drive_p      = softplus((V(vlatch, vss) - bias - vt_p) / (2.0 * slope_p * ut));
        drain_share  = exp(min(max((V(n0, vlatch) + v_switch) / v_drain, -40.0), 40.0));
        current_down = scale * drive_n * drive_n * drain_share * drain_factor(V(n0, vss) / ut);
        current_up   = scale * exp(log_ratio) * drive_p * drive_p / drain_share
                       * drain_factor(V(vlatch, n0) / ut) / drain_factor(v_switch / ut);

        // first inverter: pfet on n0 against the leaking pull-down
        drive_b1          = pow(softplus((V(vlatch, n0) - vt_b1) / (2.0 * slope_b1 * ut))
                                / softplus((v_switch - vt_b1) / (2.0 * slope_b1 * ut)), 2);
        current_pull_up   = current_b1 * drive_b1 / (1.0 + drive_b1 / on_ratio)
                            * drain_factor(V(vlatch, b1) / ut);
        current_pull_down = current_b1 * drain_factor(V(b1, vss) / ut);

        // feedback on n0 from b1, open while clear is high
        current_feedback = armed * current_fb
                           * pow(softplus((V(b1, vss) - vt_fb) / (2.0 * slope_fb * ut)), 2)
                           * drain_factor(V(n0, vss) / ut);

        // n0 and b1, precharged high and low while clear is high
        I(n0, vss) <+ cap_n0 * ddt(V(n0, vss)) + current_down - current_up + current_feedback
                      - g_clear * cleared * V(vlatch, n0);
        I(b1, vss) <+ cap_b1 * ddt(V(b1, vss)) - current_pull_up + current_pull_down
                      + g_clear * cleared * V(b1, vss);

        // three more inverters on the tap string
        supply_chain = tap_ratio * V(vlatch, vss);
        chain_target = supply_chain * (1.0 - share_high(V(b1, vss) - chain_share * V(vlatch, vss), swing));
        I(b4, vss) <+ g_state * (V(b4, vss) - chain_target + tau_chain * ddt(V(b4, vss)));

        // power-on set
        // pending rises while the rail is below v_reset and falls once trip
        // is high and vlatch has followed it down, with the rail above v_reset.
        // The reset level's own narrow swing and the leak of 1e-6 keep pending
        // low from a few millivolts above v_reset. With the common swing and a
        // leak of 1e-9 it rose within 60 mV of v_reset on a slow fall and set
        // the flag there, 23 mV above the trip of code 0 at fs.
        above_reset = share_high(rail - v_reset, swing_reset);
        power_done  = above_reset * share_high(V(trip, vss) - rail / 2, swing)
                      * (1.0 - share_high(V(vlatch, vss) - rail / 2, swing));
        I(pending, vss) <+ g_state * (tau_power * ddt(V(pending, vss))
                                      - (1.0 - above_reset) * (1.0 - V(pending, vss))
                                      + power_done * V(pending, vss) + 1e-6 * V(pending, vss));
        power_set = above_reset * min(max(V(pending, vss), 0.0), 1.0);

        // trip is the NOR of b4 and clear, or the power-on set
        nor_target  = (1.0 - share_high(V(b4, vss) - rail / 2, swing)) * armed;
        trip_target = rail * (1.0 - (1.0 - nor_target) * (1.0 - power_set));
        I(trip, vss) <+ g_state * (V(trip, vss) - trip_target + tau_trip * ddt(V(trip, vss)));

        // latch supply is the inverse of trip
        latch_target = rail * (1.0 - share_high(V(trip, vss) - rail / 2, swing));
        I(vlatch, vss) <+ g_state * (V(vlatch, vss) - latch_target + tau_latch * ddt(V(vlatch, vss)));

        // restorer
        flag_target = rail * share_high(V(trip, vss) - rail / 2, swing);
        I(flag, vss) <+ (V(flag, vss) - flag_target) / r_flag;
    end
endmodule
