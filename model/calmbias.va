`include "constants.vams"
`include "disciplines.vams"

module calmbias(vdd, vss, en, trim0, trim1, trim2, trim3, mix0, mix1, iout1, iout2, iout3, iout4, imix, iptat);
    inout vdd, vss, iout1, iout2, iout3, iout4, imix, iptat;
    input en, trim0, trim1, trim2, trim3, mix0, mix1;
    electrical vdd, vss, en, trim0, trim1, trim2, trim3, mix0, mix1, iout1, iout2, iout3, iout4, imix, iptat;

    // core voltage at the fit supply, and its supply slope
    parameter real tnom = 27;
    parameter real vfit = 1.8;
    parameter real vr = 0.13;
    parameter real vr_tc1 = 0;
    parameter real vr_tc2 = 0;
    parameter real vr_sv = 0;

    // trim string at tnom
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

    // copy ratios: the four outputs, and imix at mixer codes 00 to 11
    parameter real m1 = 1;
    parameter real m2 = 1;
    parameter real m3 = 1;
    parameter real m4 = 1;
    parameter real mix_0 = 0.5;
    parameter real mix_1 = 1.0;
    parameter real mix_2 = 1.5;
    parameter real mix_3 = 2.0;

    // noise on vr from the core and the ota, kv/f + wv in V^2/Hz, quadratic in temperature
    parameter real kv = 1e-15;
    parameter real kv_tc1 = 0;
    parameter real kv_tc2 = 0;
    parameter real wv = 1e-17;
    parameter real wv_tc1 = 0;
    parameter real wv_tc2 = 0;

    // bank noise of each output and of imix at each code, A^2/Hz with ifit through the reference at
    // tnom; it scales with temperature by one quadratic, and with current as (I/ifit)^bank_af for
    // flicker and (I/ifit)^bank_aw for white
    parameter real ifit = 20e-6;
    parameter real bank_af = 1;
    parameter real bank_aw = 1;
    parameter real bank_tc1 = 0;
    parameter real bank_tc2 = 0;
    parameter real kb1 = 1e-22;
    parameter real kb2 = 1e-22;
    parameter real kb3 = 1e-22;
    parameter real kb4 = 1e-22;
    parameter real kbm_0 = 1e-22;
    parameter real kbm_1 = 1e-22;
    parameter real kbm_2 = 1e-22;
    parameter real kbm_3 = 1e-22;
    parameter real wb1 = 1e-24;
    parameter real wb2 = 1e-24;
    parameter real wb3 = 1e-24;
    parameter real wb4 = 1e-24;
    parameter real wbm_0 = 1e-24;
    parameter real wbm_1 = 1e-24;
    parameter real wbm_2 = 1e-24;
    parameter real wbm_3 = 1e-24;

    // ptat output at the fit supply, quadratic in temperature, its supply slope, and its noise
    parameter real iptat0 = 10e-6;
    parameter real iptat_tc1 = 3.33e-3;
    parameter real iptat_tc2 = 0;
    parameter real iptat_sv = 0;
    parameter real kp = 1e-22;
    parameter real wp = 1e-24;

    real dt, on, threshold, vrt, rt, iref, scale_f, scale_w;
    real sk, sw, sstring, sbank, ip, m_mix, kb_mix, wb_mix;
    integer code, mixcode;

    analog function real string_r;
        input step, dt;
        integer step;
        real dt;
        real r, tc1, tc2;
        begin
            case (step)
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
            string_r = r * (1 + tc1 * dt + tc2 * dt * dt);
        end
    endfunction

    analog begin
        dt = $temperature - `P_CELSIUS0 - tnom;

        // pins read against half the supply
        threshold = V(vdd, vss) / 2;
        on = V(en, vss) > threshold ? 1 : 0;
        code = 0;
        if (V(trim0, vss) > threshold) code = code + 1;
        if (V(trim1, vss) > threshold) code = code + 2;
        if (V(trim2, vss) > threshold) code = code + 4;
        if (V(trim3, vss) > threshold) code = code + 8;
        mixcode = 0;
        if (V(mix0, vss) > threshold) mixcode = mixcode + 1;
        if (V(mix1, vss) > threshold) mixcode = mixcode + 2;

        case (mixcode)
            0: begin m_mix = mix_0; kb_mix = kbm_0; wb_mix = wbm_0; end
            1: begin m_mix = mix_1; kb_mix = kbm_1; wb_mix = wbm_1; end
            2: begin m_mix = mix_2; kb_mix = kbm_2; wb_mix = wbm_2; end
            default: begin m_mix = mix_3; kb_mix = kbm_3; wb_mix = wbm_3; end
        endcase

        // reference current through the string
        vrt = vr * (1 + vr_tc1 * dt + vr_tc2 * dt * dt) * (1 + vr_sv * (V(vdd, vss) - vfit));
        rt = string_r(code, dt);
        iref = on * vrt / rt;

        scale_f = pow(vrt / rt / ifit, bank_af);
        scale_w = pow(vrt / rt / ifit, bank_aw);
        sbank = 1 + bank_tc1 * dt + bank_tc2 * dt * dt;

        // vr-referred noise through the string, and the string's own thermal noise
        sk = kv * (1 + kv_tc1 * dt + kv_tc2 * dt * dt);
        sw = wv * (1 + wv_tc1 * dt + wv_tc2 * dt * dt);
        sstring = 4 * `P_K * $temperature / rt;

        ip = on * iptat0 * (1 + iptat_tc1 * dt + iptat_tc2 * dt * dt) * (1 + iptat_sv * (V(vdd, vss) - vfit));

        I(vdd, iout1) <+ m1 * iref;
        I(vdd, iout2) <+ m2 * iref;
        I(vdd, iout3) <+ m3 * iref;
        I(vdd, iout4) <+ m4 * iref;
        I(vdd, imix) <+ m_mix * iref;
        I(vdd, iptat) <+ ip;

        I(vdd, iout1) <+ flicker_noise(on * (m1 * m1 * sk / (rt * rt) + kb1 * sbank * scale_f), 1, "flicker1")
            + white_noise(on * (m1 * m1 * (sw / (rt * rt) + sstring) + wb1 * sbank * scale_w), "white1");
        I(vdd, iout2) <+ flicker_noise(on * (m2 * m2 * sk / (rt * rt) + kb2 * sbank * scale_f), 1, "flicker2")
            + white_noise(on * (m2 * m2 * (sw / (rt * rt) + sstring) + wb2 * sbank * scale_w), "white2");
        I(vdd, iout3) <+ flicker_noise(on * (m3 * m3 * sk / (rt * rt) + kb3 * sbank * scale_f), 1, "flicker3")
            + white_noise(on * (m3 * m3 * (sw / (rt * rt) + sstring) + wb3 * sbank * scale_w), "white3");
        I(vdd, iout4) <+ flicker_noise(on * (m4 * m4 * sk / (rt * rt) + kb4 * sbank * scale_f), 1, "flicker4")
            + white_noise(on * (m4 * m4 * (sw / (rt * rt) + sstring) + wb4 * sbank * scale_w), "white4");
        I(vdd, imix) <+ flicker_noise(on * (m_mix * m_mix * sk / (rt * rt) + kb_mix * sbank * scale_f), 1, "flickermix")
            + white_noise(on * (m_mix * m_mix * (sw / (rt * rt) + sstring) + wb_mix * sbank * scale_w), "whitemix");
        I(vdd, iptat) <+ flicker_noise(on * kp, 1, "flickerptat") + white_noise(on * wp, "whiteptat");
    end
endmodule
