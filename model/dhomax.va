// dhomax behavioural model, for OpenVAF
//
// OUT follows the lowest of the four inputs, each shifted by its own offset and
// by its trim code times the trim step, through a follower loop of finite DC
// gain and one dominant pole. A positive code raises OUT: the trim DAC then
// sources its current into the selector gate side of the series resistor, and
// the sequencer lowers the code when OUT is above VREFL. The code is sign and
// magnitude (TRIMn_5 high for negative), so code = (1 - 2 * TRIMn_5) * TRIMn_4:0.
// Every logic input is read through a smooth threshold at VDDL / 2, and no event
// function is used, because OpenVAF gives wrong results with them.

`include "disciplines.vams"
`include "constants.vams"

module dhomax_model(VDD, VSS, VDDL, IN1, IN2, IN3, IN4, OUT, IBIAS, VREFL, VREFH,
    TRIM1_5, TRIM1_4, TRIM1_3, TRIM1_2, TRIM1_1, TRIM1_0,
    TRIM2_5, TRIM2_4, TRIM2_3, TRIM2_2, TRIM2_1, TRIM2_0,
    TRIM3_5, TRIM3_4, TRIM3_3, TRIM3_2, TRIM3_1, TRIM3_0,
    TRIM4_5, TRIM4_4, TRIM4_3, TRIM4_2, TRIM4_1, TRIM4_0,
    CAL, CALSEL3, CALSEL2, CALSEL1, CALSEL0, CMP_EN, CMP_SWAP, CLK, CMP_OUT, BIAS_OK);

    inout VDD, VSS, VDDL, IN1, IN2, IN3, IN4, OUT, IBIAS, VREFL, VREFH;
    inout TRIM1_5, TRIM1_4, TRIM1_3, TRIM1_2, TRIM1_1, TRIM1_0;
    inout TRIM2_5, TRIM2_4, TRIM2_3, TRIM2_2, TRIM2_1, TRIM2_0;
    inout TRIM3_5, TRIM3_4, TRIM3_3, TRIM3_2, TRIM3_1, TRIM3_0;
    inout TRIM4_5, TRIM4_4, TRIM4_3, TRIM4_2, TRIM4_1, TRIM4_0;
    inout CAL, CALSEL3, CALSEL2, CALSEL1, CALSEL0, CMP_EN, CMP_SWAP, CLK, CMP_OUT, BIAS_OK;
    electrical VDD, VSS, VDDL, IN1, IN2, IN3, IN4, OUT, IBIAS, VREFL, VREFH;
    electrical TRIM1_5, TRIM1_4, TRIM1_3, TRIM1_2, TRIM1_1, TRIM1_0;
    electrical TRIM2_5, TRIM2_4, TRIM2_3, TRIM2_2, TRIM2_1, TRIM2_0;
    electrical TRIM3_5, TRIM3_4, TRIM3_3, TRIM3_2, TRIM3_1, TRIM3_0;
    electrical TRIM4_5, TRIM4_4, TRIM4_3, TRIM4_2, TRIM4_1, TRIM4_0;
    electrical CAL, CALSEL3, CALSEL2, CALSEL1, CALSEL0, CMP_EN, CMP_SWAP, CLK, CMP_OUT, BIAS_OK;
    electrical follower;

    // input offsets at code 0 and tnom, referred to OUT (V)
    (* type="instance" *) parameter real offset1 = 0.0;
    (* type="instance" *) parameter real offset2 = 0.0;
    (* type="instance" *) parameter real offset3 = 0.0;
    (* type="instance" *) parameter real offset4 = 0.0;

    // offset drift (V/K) about tnom (C)
    (* type="instance" *) parameter real tc1 = 0.0;
    (* type="instance" *) parameter real tc2 = 0.0;
    (* type="instance" *) parameter real tc3 = 0.0;
    (* type="instance" *) parameter real tc4 = 0.0;
    (* type="instance" *) parameter real tnom = 27.0;

    // trim step (V a code)
    (* type="instance" *) parameter real lsb = 0.66e-3 from (0:inf);

    // follower loop: DC loop gain (V/V) and unity-gain frequency (Hz)
    (* type="instance" *) parameter real gain = 3e4 from (0:inf);
    (* type="instance" *) parameter real bandwidth = 5e6 from (0:inf);

    // supply rejection at DC and at 1 MHz (dB), sign of the DC coupling, and
    // the supply at which the offsets were taken
    (* type="instance" *) parameter real psrr_dc = 100.0;
    (* type="instance" *) parameter real psrr_1mhz = 45.0;
    (* type="instance" *) parameter real psrr_sign = 1.0;
    (* type="instance" *) parameter real vdd_nominal = 3.3;

    // change of OUT from one winner to a tie of two and a tie of four (V), and
    // the input spread over which a tie forms
    (* type="instance" *) parameter real tie2 = 0.0;
    (* type="instance" *) parameter real tie4 = 0.0;
    (* type="instance" *) parameter real tie_scale = 5e-3 from (0:inf);

    // swing: lowest OUT, and highest OUT below VDD
    (* type="instance" *) parameter real out_low = 0.05;
    (* type="instance" *) parameter real headroom = 0.8;
    (* type="instance" *) parameter real swing_scale = 10e-3 from (0:inf);

    // closed-loop output resistance at low frequency (Ohm)
    (* type="instance" *) parameter real rout = 12.0 from (0:inf);

    // comparator: offset referred to OUT against VREFL (V), decision width (V)
    (* type="instance" *) parameter real cmp_offset = 0.0;
    (* type="instance" *) parameter real cmp_resolution = 50e-6 from (0:inf);
    (* type="instance" *) parameter real rlogic = 1e3 from (0:inf);

    // BIAS_OK: supply threshold (V) and least bias current (A)
    (* type="instance" *) parameter real vdd_threshold = 2.7;
    (* type="instance" *) parameter real ibias_threshold = 2e-6;
    (* type="instance" *) parameter real rbias = 100e3 from (0:inf);

    // logic inputs: width of the threshold (V)
    (* type="instance" *) parameter real logic_scale = 20e-3 from (0:inf);

    real vddl, half, dt;
    real cal, sel1, sel2, sel3, sel4;
    real pin1, pin2, pin3, pin4;
    real code1, code2, code3, code4;
    real x1, x2, x3, x4, lowest, spread, share, tie_a, tie_b, target;
    real supply_dc, supply_zero, ratio;
    real high, drive, enable, swap, difference, decision, bias_current, ok;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1.0 + tanh((v - threshold) / width));
    endfunction

    // smooth max(a, b) over a width w
    analog function real upper;
        input a, b, w;
        real a, b, w, d;
        begin
            d = (a - b) / w;
            if (d > 40.0)
                upper = a;
            else if (d < -40.0)
                upper = b;
            else
                upper = b + w * ln(1.0 + exp(d));
        end
    endfunction

    analog begin
        vddl = V(VDDL, VSS);
        half = 0.5 * vddl;
        dt = $temperature - (tnom + `P_CELSIUS0);

        // calibration multiplexer: the input under trim sees VREFL, the others VREFH
        cal = level(V(CAL, VSS), half, logic_scale);
        sel1 = level(V(CALSEL0, VSS), half, logic_scale);
        sel2 = level(V(CALSEL1, VSS), half, logic_scale);
        sel3 = level(V(CALSEL2, VSS), half, logic_scale);
        sel4 = level(V(CALSEL3, VSS), half, logic_scale);
        pin1 = (1.0 - cal) * V(IN1, VSS) + cal * (sel1 * V(VREFL, VSS) + (1.0 - sel1) * V(VREFH, VSS));
        pin2 = (1.0 - cal) * V(IN2, VSS) + cal * (sel2 * V(VREFL, VSS) + (1.0 - sel2) * V(VREFH, VSS));
        pin3 = (1.0 - cal) * V(IN3, VSS) + cal * (sel3 * V(VREFL, VSS) + (1.0 - sel3) * V(VREFH, VSS));
        pin4 = (1.0 - cal) * V(IN4, VSS) + cal * (sel4 * V(VREFL, VSS) + (1.0 - sel4) * V(VREFH, VSS));

        // trim codes, sign and magnitude
        code1 = (1.0 - 2.0 * level(V(TRIM1_5, VSS), half, logic_scale))
            * (16.0 * level(V(TRIM1_4, VSS), half, logic_scale) + 8.0 * level(V(TRIM1_3, VSS), half, logic_scale)
             + 4.0 * level(V(TRIM1_2, VSS), half, logic_scale) + 2.0 * level(V(TRIM1_1, VSS), half, logic_scale)
             + level(V(TRIM1_0, VSS), half, logic_scale));
        code2 = (1.0 - 2.0 * level(V(TRIM2_5, VSS), half, logic_scale))
            * (16.0 * level(V(TRIM2_4, VSS), half, logic_scale) + 8.0 * level(V(TRIM2_3, VSS), half, logic_scale)
             + 4.0 * level(V(TRIM2_2, VSS), half, logic_scale) + 2.0 * level(V(TRIM2_1, VSS), half, logic_scale)
             + level(V(TRIM2_0, VSS), half, logic_scale));
        code3 = (1.0 - 2.0 * level(V(TRIM3_5, VSS), half, logic_scale))
            * (16.0 * level(V(TRIM3_4, VSS), half, logic_scale) + 8.0 * level(V(TRIM3_3, VSS), half, logic_scale)
             + 4.0 * level(V(TRIM3_2, VSS), half, logic_scale) + 2.0 * level(V(TRIM3_1, VSS), half, logic_scale)
             + level(V(TRIM3_0, VSS), half, logic_scale));
        code4 = (1.0 - 2.0 * level(V(TRIM4_5, VSS), half, logic_scale))
            * (16.0 * level(V(TRIM4_4, VSS), half, logic_scale) + 8.0 * level(V(TRIM4_3, VSS), half, logic_scale)
             + 4.0 * level(V(TRIM4_2, VSS), half, logic_scale) + 2.0 * level(V(TRIM4_1, VSS), half, logic_scale)
             + level(V(TRIM4_0, VSS), half, logic_scale));

        // each input as the selector sees it
        x1 = pin1 + offset1 + tc1 * dt + code1 * lsb;
        x2 = pin2 + offset2 + tc2 * dt + code2 * lsb;
        x3 = pin3 + offset3 + tc3 * dt + code3 * lsb;
        x4 = pin4 + offset4 + tc4 * dt + code4 * lsb;

        // Minimum with ties: spread counts the inputs within tie_scale of the
        // lowest (1 alone, 2 for a tie of two, 4 for four), and its log2 sets
        // the tie shift by a parabola through tie2 and tie4.
        lowest = min(min(x1, x2), min(x3, x4));
        spread = exp((lowest - x1) / tie_scale) + exp((lowest - x2) / tie_scale)
            + exp((lowest - x3) / tie_scale) + exp((lowest - x4) / tie_scale);
        share = ln(spread) / ln(2.0);
        tie_b = 0.5 * (tie4 - 2.0 * tie2);
        tie_a = tie2 - tie_b;
        target = lowest + tie_a * share + tie_b * share * share;

        // swing limits
        high = V(VDD, VSS) - headroom;
        target = -upper(-upper(target, out_low, swing_scale), -high, swing_scale);

        // follower loop: finite gain, one pole at its closed-loop bandwidth
        I(follower, VSS) <+ V(follower, VSS) - target * gain / (1.0 + gain);
        I(follower, VSS) <+ ddt(V(follower, VSS)) / (`M_TWO_PI * bandwidth);

        // supply coupling, flat to DC and rising through a zero towards 1 MHz
        supply_dc = psrr_sign * pow(10.0, -psrr_dc / 20.0);
        ratio = pow(10.0, (psrr_dc - psrr_1mhz) / 20.0);
        if (ratio > 1.0)
            supply_zero = 1e6 / sqrt(ratio * ratio - 1.0);
        else
            supply_zero = 1e30;
        drive = V(follower, VSS) + supply_dc * (V(VDD, VSS) - vdd_nominal)
            + supply_dc * ddt(V(VDD, VSS)) / (`M_TWO_PI * supply_zero);
        I(OUT, VSS) <+ (V(OUT, VSS) - drive) / rout;

        // comparator: OUT against VREFL, inputs exchanged by CMP_SWAP, low when disabled
        enable = level(V(CMP_EN, VSS), half, logic_scale);
        swap = level(V(CMP_SWAP, VSS), half, logic_scale);
        difference = (1.0 - 2.0 * swap) * (V(OUT, VSS) - V(VREFL, VSS)) + cmp_offset;
        decision = level(difference, 0.0, cmp_resolution);
        I(CMP_OUT, VSS) <+ (V(CMP_OUT, VSS) - enable * decision * vddl) / rlogic;

        // bias: IBIAS into a resistor to VSS, BIAS_OK with supply and bias current
        I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
        bias_current = V(IBIAS, VSS) / rbias;
        ok = level(V(VDD, VSS), vdd_threshold, logic_scale)
            * level(bias_current, ibias_threshold, 0.1 * ibias_threshold);
        I(BIAS_OK, VSS) <+ (V(BIAS_OK, VSS) - ok * vddl) / rlogic;
    end
endmodule
