// ----------------------------------------------------------------------------
// bootrailwatch.va  behavioural model of the brown-out monitor
// ----------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module bootrailwatch(vdd, vss, trim4, trim3, trim2, trim1, trim0, clear, flag);
    inout vdd, vss, trim4, trim3, trim2, trim1, trim0, clear, flag;
    electrical vdd, vss, trim4, trim3, trim2, trim1, trim0, clear, flag;
    electrical n0, kick, b4, trip, vlatch;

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

    // The input nfet's drain overlap kicks sense by a share of the move of
    // n0, and the string restores sense over its own time constant at the
    // selected tap.
    parameter real coupling0   = 0.0  from [0:1);
    parameter real coupling1   = 0.0  from [0:1);
    parameter real coupling2   = 0.0  from [0:1);
    parameter real coupling3   = 0.0  from [0:1);
    parameter real coupling4   = 0.0  from [0:1);
    parameter real coupling5   = 0.0  from [0:1);
    parameter real coupling6   = 0.0  from [0:1);
    parameter real coupling7   = 0.0  from [0:1);
    parameter real coupling8   = 0.0  from [0:1);
    parameter real coupling9   = 0.0  from [0:1);
    parameter real coupling10  = 0.0  from [0:1);
    parameter real coupling11  = 0.0  from [0:1);
    parameter real coupling12  = 0.0  from [0:1);
    parameter real coupling13  = 0.0  from [0:1);
    parameter real coupling14  = 0.0  from [0:1);
    parameter real coupling15  = 0.0  from [0:1);
    parameter real coupling16  = 0.0  from [0:1);
    parameter real coupling17  = 0.0  from [0:1);
    parameter real coupling18  = 0.0  from [0:1);
    parameter real coupling19  = 0.0  from [0:1);
    parameter real coupling20  = 0.0  from [0:1);
    parameter real coupling21  = 0.0  from [0:1);
    parameter real coupling22  = 0.0  from [0:1);
    parameter real coupling23  = 0.0  from [0:1);
    parameter real coupling24  = 0.0  from [0:1);
    parameter real coupling25  = 0.0  from [0:1);
    parameter real coupling26  = 0.0  from [0:1);
    parameter real coupling27  = 0.0  from [0:1);
    parameter real coupling28  = 0.0  from [0:1);
    parameter real coupling29  = 0.0  from [0:1);
    parameter real coupling30  = 0.0  from [0:1);
    parameter real coupling31  = 0.0  from [0:1);
    parameter real tau_sense0  = 1e-3 from (0:inf);
    parameter real tau_sense1  = 1e-3 from (0:inf);
    parameter real tau_sense2  = 1e-3 from (0:inf);
    parameter real tau_sense3  = 1e-3 from (0:inf);
    parameter real tau_sense4  = 1e-3 from (0:inf);
    parameter real tau_sense5  = 1e-3 from (0:inf);
    parameter real tau_sense6  = 1e-3 from (0:inf);
    parameter real tau_sense7  = 1e-3 from (0:inf);
    parameter real tau_sense8  = 1e-3 from (0:inf);
    parameter real tau_sense9  = 1e-3 from (0:inf);
    parameter real tau_sense10 = 1e-3 from (0:inf);
    parameter real tau_sense11 = 1e-3 from (0:inf);
    parameter real tau_sense12 = 1e-3 from (0:inf);
    parameter real tau_sense13 = 1e-3 from (0:inf);
    parameter real tau_sense14 = 1e-3 from (0:inf);
    parameter real tau_sense15 = 1e-3 from (0:inf);
    parameter real tau_sense16 = 1e-3 from (0:inf);
    parameter real tau_sense17 = 1e-3 from (0:inf);
    parameter real tau_sense18 = 1e-3 from (0:inf);
    parameter real tau_sense19 = 1e-3 from (0:inf);
    parameter real tau_sense20 = 1e-3 from (0:inf);
    parameter real tau_sense21 = 1e-3 from (0:inf);
    parameter real tau_sense22 = 1e-3 from (0:inf);
    parameter real tau_sense23 = 1e-3 from (0:inf);
    parameter real tau_sense24 = 1e-3 from (0:inf);
    parameter real tau_sense25 = 1e-3 from (0:inf);
    parameter real tau_sense26 = 1e-3 from (0:inf);
    parameter real tau_sense27 = 1e-3 from (0:inf);
    parameter real tau_sense28 = 1e-3 from (0:inf);
    parameter real tau_sense29 = 1e-3 from (0:inf);
    parameter real tau_sense30 = 1e-3 from (0:inf);
    parameter real tau_sense31 = 1e-3 from (0:inf);

    // ------------------------------------------------------------------------
    // Input stage: nfet on sense against the load from vlatch, gate on bias
    // ------------------------------------------------------------------------

    // Each current is the EKV interpolation from weak to moderate inversion.
    // The slope factors are those seen at the stage's own drain bias, so they
    // hold the drain-induced barrier lowering too and can fall below one.
    parameter real vt_n       = 0.4   from (-1:2);
    parameter real slope_n    = 1.3   from (0:inf);
    parameter real vt_p       = 0.9   from (-1:2);
    parameter real slope_p    = 1.3   from (0:inf);
    parameter real log_ratio  = 0.0;
    parameter real current_n  = 1e-9  from (0:inf);
    parameter real v_drain    = 5.0   from (0:inf);
    parameter real speed_rail = 1.45  from (0:inf);
    parameter real speed_volt = 1.0   from (0:inf);
    parameter real cap_n0     = 100e-15 from (0:inf);

    // mismatch of one part, referred to sense
    (*type="instance"*) parameter real offset = 0.0;

    // ------------------------------------------------------------------------
    // Chain, latch and restorer
    // ------------------------------------------------------------------------

    parameter real tap_ratio  = 0.95    from (0:1];
    parameter real tau_chain  = 10e-6   from (0:inf);
    parameter real tau_trip   = 1e-6    from (0:inf);
    parameter real tau_latch  = 2e-6    from (0:inf);
    parameter real swing      = 0.01    from (0:inf);
    parameter real r_flag     = 10e3    from (0:inf);
    parameter real g_state    = 1e-6    from (0:inf);

    real rail, code, ratio, coupling, tau_sense, sense, bias, ut, scale;
    real drive_n, drive_p, drain_share, current_up, current_down;
    real supply_chain, chain_target, trip_target, latch_target, flag_target;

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
                drain_factor = exp(x) - 1.0;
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

        // trim code from the pins, each bit high share_high half the rail
        code = 0;
        if (V(trim0, vss) > rail / 2) code = code + 1;
        if (V(trim1, vss) > rail / 2) code = code + 2;
        if (V(trim2, vss) > rail / 2) code = code + 4;
        if (V(trim3, vss) > rail / 2) code = code + 8;
        if (V(trim4, vss) > rail / 2) code = code + 16;

        case (code)
            0:       begin ratio = ratio0; coupling = coupling0; tau_sense = tau_sense0; end
            1:       begin ratio = ratio1; coupling = coupling1; tau_sense = tau_sense1; end
            2:       begin ratio = ratio2; coupling = coupling2; tau_sense = tau_sense2; end
            3:       begin ratio = ratio3; coupling = coupling3; tau_sense = tau_sense3; end
            4:       begin ratio = ratio4; coupling = coupling4; tau_sense = tau_sense4; end
            5:       begin ratio = ratio5; coupling = coupling5; tau_sense = tau_sense5; end
            6:       begin ratio = ratio6; coupling = coupling6; tau_sense = tau_sense6; end
            7:       begin ratio = ratio7; coupling = coupling7; tau_sense = tau_sense7; end
            8:       begin ratio = ratio8; coupling = coupling8; tau_sense = tau_sense8; end
            9:       begin ratio = ratio9; coupling = coupling9; tau_sense = tau_sense9; end
            10:      begin ratio = ratio10; coupling = coupling10; tau_sense = tau_sense10; end
            11:      begin ratio = ratio11; coupling = coupling11; tau_sense = tau_sense11; end
            12:      begin ratio = ratio12; coupling = coupling12; tau_sense = tau_sense12; end
            13:      begin ratio = ratio13; coupling = coupling13; tau_sense = tau_sense13; end
            14:      begin ratio = ratio14; coupling = coupling14; tau_sense = tau_sense14; end
            15:      begin ratio = ratio15; coupling = coupling15; tau_sense = tau_sense15; end
            16:      begin ratio = ratio16; coupling = coupling16; tau_sense = tau_sense16; end
            17:      begin ratio = ratio17; coupling = coupling17; tau_sense = tau_sense17; end
            18:      begin ratio = ratio18; coupling = coupling18; tau_sense = tau_sense18; end
            19:      begin ratio = ratio19; coupling = coupling19; tau_sense = tau_sense19; end
            20:      begin ratio = ratio20; coupling = coupling20; tau_sense = tau_sense20; end
            21:      begin ratio = ratio21; coupling = coupling21; tau_sense = tau_sense21; end
            22:      begin ratio = ratio22; coupling = coupling22; tau_sense = tau_sense22; end
            23:      begin ratio = ratio23; coupling = coupling23; tau_sense = tau_sense23; end
            24:      begin ratio = ratio24; coupling = coupling24; tau_sense = tau_sense24; end
            25:      begin ratio = ratio25; coupling = coupling25; tau_sense = tau_sense25; end
            26:      begin ratio = ratio26; coupling = coupling26; tau_sense = tau_sense26; end
            27:      begin ratio = ratio27; coupling = coupling27; tau_sense = tau_sense27; end
            28:      begin ratio = ratio28; coupling = coupling28; tau_sense = tau_sense28; end
            29:      begin ratio = ratio29; coupling = coupling29; tau_sense = tau_sense29; end
            30:      begin ratio = ratio30; coupling = coupling30; tau_sense = tau_sense30; end
            default: begin ratio = ratio31; coupling = coupling31; tau_sense = tau_sense31; end
        endcase

        // like-capacitor ratios hold sense and bias on the rail at once
        // The divider's ratio holds sense with n0 at the rail and trip low,
        // as in the armed part, and MM on trip is drawn to match the drain
        // overlap, so the kick follows the move of n0 below the rail plus
        // that of trip, which cancel at a clear and on a power-up ramp.
        I(kick, vss) <+ g_state * (V(kick, vss) + tau_sense * ddt(V(kick, vss))
                                   - coupling * tau_sense * ddt(V(n0, vdd) + V(trip, vss)));
        sense = ratio * rail - offset + V(kick, vss);
        bias  = bias_ratio * rail;

        // stage currents and the charge on n0
        // The balance holds the stage's slopes at its drain bias; its current
        // at the balance grows with the rail by a factor of its own.
        scale   = current_n * exp((rail - speed_rail) / speed_volt);
        drive_n = softplus((sense - vt_n) / (2.0 * slope_n * ut));
        drive_p = softplus((V(vlatch, vss) - bias - vt_p) / (2.0 * slope_p * ut));
        // Each device gains on the other as its drain swing grows, which
        // gives the stage its finite gain about n0 at half of vlatch.
        drain_share  = exp((V(n0, vss) - V(vlatch, vss) / 2.0) / v_drain);
        current_down = scale * drive_n * drive_n * drain_share * drain_factor(V(n0, vss) / ut);
        current_up   = scale * exp(log_ratio) * drive_p * drive_p / drain_share
                       * drain_factor(V(vlatch, n0) / ut);
        I(n0, vss) <+ cap_n0 * ddt(V(n0, vss)) + current_down - current_up;

        // four inverters on the tap string, which the ratio capacitors hold
        // at a fixed share of vlatch
        supply_chain = tap_ratio * V(vlatch, vss);
        chain_target = supply_chain * share_high(V(n0, vss) - supply_chain / 2, swing);
        I(b4, vss) <+ g_state * (V(b4, vss) - chain_target + tau_chain * ddt(V(b4, vss)));

        // trip is the NOR of b4 and clear; vlatch is its inverse
        trip_target = rail * (1.0 - share_high(V(b4, vss) - rail / 2, swing))
                           * (1.0 - share_high(V(clear, vss) - rail / 2, swing));
        I(trip, vss) <+ g_state * (V(trip, vss) - trip_target + tau_trip * ddt(V(trip, vss)));
        latch_target = rail * (1.0 - share_high(V(trip, vss) - rail / 2, swing));
        I(vlatch, vss) <+ g_state * (V(vlatch, vss) - latch_target + tau_latch * ddt(V(vlatch, vss)));

        // restorer
        flag_target = rail * share_high(V(trip, vss) - rail / 2, swing);
        I(flag, vss) <+ (V(flag, vss) - flag_target) / r_flag;
    end
endmodule
