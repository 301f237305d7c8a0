`include "constants.vams"
`include "disciplines.vams"

module calmbias(vdd, vss, trim0, trim1, trim2, trim3, iout1, iout2, iout3, iout4);
    inout vdd, vss, iout1, iout2, iout3, iout4;
    input trim0, trim1, trim2, trim3;
    electrical vdd, vss, trim0, trim1, trim2, trim3, iout1, iout2, iout3, iout4;

    // reference voltage
    parameter real tnom = 27;
    parameter real vr = 0.13;
    parameter real vr_tc1 = 0;
    parameter real vr_tc2 = 0;

    // trim string at tnom, nominal part
    parameter real r0 = 8234.0;
    parameter real r1 = 7994.2;
    parameter real r2 = 7761.3;
    parameter real r3 = 7535.3;
    parameter real r4 = 7315.8;
    parameter real r5 = 7102.7;
    parameter real r6 = 6895.8;
    parameter real r7 = 6695.0;
    parameter real r8 = 6500.0;
    parameter real r9 = 6310.7;
    parameter real r10 = 6126.9;
    parameter real r11 = 5948.4;
    parameter real r12 = 5775.2;
    parameter real r13 = 5607.0;
    parameter real r14 = 5443.6;
    parameter real r15 = 5285.1;

    parameter real rtc1_0 = 0.5e-3;
    parameter real rtc1_1 = 0.5e-3;
    parameter real rtc1_2 = 0.5e-3;
    parameter real rtc1_3 = 0.5e-3;
    parameter real rtc1_4 = 0.5e-3;
    parameter real rtc1_5 = 0.5e-3;
    parameter real rtc1_6 = 0.5e-3;
    parameter real rtc1_7 = 0.5e-3;
    parameter real rtc1_8 = 0.5e-3;
    parameter real rtc1_9 = 0.5e-3;
    parameter real rtc1_10 = 0.5e-3;
    parameter real rtc1_11 = 0.5e-3;
    parameter real rtc1_12 = 0.5e-3;
    parameter real rtc1_13 = 0.5e-3;
    parameter real rtc1_14 = 0.5e-3;
    parameter real rtc1_15 = 0.5e-3;

    parameter real rtc2_0 = 0;
    parameter real rtc2_1 = 0;
    parameter real rtc2_2 = 0;
    parameter real rtc2_3 = 0;
    parameter real rtc2_4 = 0;
    parameter real rtc2_5 = 0;
    parameter real rtc2_6 = 0;
    parameter real rtc2_7 = 0;
    parameter real rtc2_8 = 0;
    parameter real rtc2_9 = 0;
    parameter real rtc2_10 = 0;
    parameter real rtc2_11 = 0;
    parameter real rtc2_12 = 0;
    parameter real rtc2_13 = 0;
    parameter real rtc2_14 = 0;
    parameter real rtc2_15 = 0;

    // copy ratios
    parameter real m1 = 1;
    parameter real m2 = 1;
    parameter real m3 = 1;
    parameter real m4 = 1;

    // output noise, kf/f + sw
    parameter real kf1 = 1e-22;
    parameter real kf2 = 1e-22;
    parameter real kf3 = 1e-22;
    parameter real kf4 = 1e-22;
    parameter real sw1 = 1e-23;
    parameter real sw2 = 1e-23;
    parameter real sw3 = 1e-23;
    parameter real sw4 = 1e-23;

    real dt, vrt, threshold, r, tc1, tc2, rt, iref;
    integer code;

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom;
        vrt = vr * (1 + vr_tc1 * dt + vr_tc2 * dt * dt);

        // trim code from the pin levels
        threshold = V(vdd, vss) / 2;
        code = 0;
        if (V(trim0, vss) > threshold) code = code + 1;
        if (V(trim1, vss) > threshold) code = code + 2;
        if (V(trim2, vss) > threshold) code = code + 4;
        if (V(trim3, vss) > threshold) code = code + 8;

        case (code)
            0: begin r = r0; tc1 = rtc1_0; tc2 = rtc2_0; end
            1: begin r = r1; tc1 = rtc1_1; tc2 = rtc2_1; end
            2: begin r = r2; tc1 = rtc1_2; tc2 = rtc2_2; end
            3: begin r = r3; tc1 = rtc1_3; tc2 = rtc2_3; end
            4: begin r = r4; tc1 = rtc1_4; tc2 = rtc2_4; end
            5: begin r = r5; tc1 = rtc1_5; tc2 = rtc2_5; end
            6: begin r = r6; tc1 = rtc1_6; tc2 = rtc2_6; end
            7: begin r = r7; tc1 = rtc1_7; tc2 = rtc2_7; end
            8: begin r = r8; tc1 = rtc1_8; tc2 = rtc2_8; end
            9: begin r = r9; tc1 = rtc1_9; tc2 = rtc2_9; end
            10: begin r = r10; tc1 = rtc1_10; tc2 = rtc2_10; end
            11: begin r = r11; tc1 = rtc1_11; tc2 = rtc2_11; end
            12: begin r = r12; tc1 = rtc1_12; tc2 = rtc2_12; end
            13: begin r = r13; tc1 = rtc1_13; tc2 = rtc2_13; end
            14: begin r = r14; tc1 = rtc1_14; tc2 = rtc2_14; end
            default: begin r = r15; tc1 = rtc1_15; tc2 = rtc2_15; end
        endcase

        // reference current through the string
        rt = r * (1 + tc1 * dt + tc2 * dt * dt);
        iref = vrt / rt;

        // outputs, sourced from vdd into each load
        I(vdd, iout1) <+ m1 * iref;
        I(vdd, iout2) <+ m2 * iref;
        I(vdd, iout3) <+ m3 * iref;
        I(vdd, iout4) <+ m4 * iref;

        I(vdd, iout1) <+ flicker_noise(kf1, 1, "flicker1") + white_noise(sw1, "white1");
        I(vdd, iout2) <+ flicker_noise(kf2, 1, "flicker2") + white_noise(sw2, "white2");
        I(vdd, iout3) <+ flicker_noise(kf3, 1, "flicker3") + white_noise(sw3, "white3");
        I(vdd, iout4) <+ flicker_noise(kf4, 1, "flicker4") + white_noise(sw4, "white4");
    end
endmodule
