// flex-tank model bench

`timescale 1ns / 1ps

module front_end_tb;

    import flex_tank_equations::*;

    localparam real IF_HZ = 10.0e6;
    localparam real NOISE_IF_HZ = 1.0e6;
    localparam real BAND_LOW = 2.40e9;
    localparam real BAND_HIGH = 2.48e9;
    localparam real BAND_CENTRE = 2.44e9;
    localparam real BAND_GUARD = 5.0e6;
    localparam real COMPRESSION_DBM = -25.0;
    localparam real TARGET_SWING = 1.2;

    // Block parameters, written by the model bench
    real temperature;
    real base_current, unit_current, tank_resistance, swing_limit, settle_ns;
    real threshold_rising, threshold_falling;
    real lo_bank [0:7];
    real sweep_code, pushing_hz;
    real network_f0 [0:7];
    real network_q [0:7];
    real network_gain_f0 [0:7];
    real impedance_f0 [0:7];
    real impedance_q [0:7];
    real impedance_r0 [0:7];
    real vcm, vg, switch_threshold, switch_slope, switch_onset, coupling, if_capacitance;
    real bb_gain_db, bb_pole_hz, bb_noise, transfer_a1, transfer_a3, transfer_a5;

    // Calibration loop: VCO, detector and comparator models around the real search
    logic       clk = 1'b0;
    logic       en = 1'b0;
    logic       pd = 1'b0;
    logic       cmp;
    logic       done;
    logic [3:0] tail;
    real        swing;

    vco_model vco (
        .en              (en),
        .tail            (tail),
        .base_current    (base_current),
        .unit_current    (unit_current),
        .tank_resistance (tank_resistance),
        .swing_limit     (swing_limit),
        .settle_ns       (settle_ns),
        .swing           (swing)
    );

    detector_model detector (
        .clk               (clk),
        .en                (en),
        .done              (done),
        .swing             (swing),
        .threshold_rising  (threshold_rising),
        .threshold_falling (threshold_falling),
        .cmp               (cmp)
    );

    amp_cal search (
        .clk  (clk),
        .en   (en),
        .pd   (pd),
        .cmp  (cmp),
        .tail (tail),
        .done (done)
    );

    always #25 clk = ~clk;

    // Bank procedure: the LO that each bank code gives after calibration
    function automatic real lo_hz(input integer bank, input integer code);
        return lo_bank[bank] + pushing_hz * (code - sweep_code);
    endfunction

    function automatic bit in_band(input real f);
        return f >= BAND_LOW + BAND_GUARD && f <= BAND_HIGH - BAND_GUARD;
    endfunction

    // The low edge takes the lowest LO at least 10 MHz above 2.40 GHz, the high edge the highest LO
    // at least 10 MHz below 2.48 GHz, and otherwise the code nearest the band centre is taken.
    function automatic integer pick_bank(input real edge_hz, input integer code);
        integer bank, best;
        real f, best_f;
        best = -1;
        for (bank = 0; bank < 8; bank++) begin
            f = lo_hz(bank, code);
            if (!in_band(f))
                continue;
            if (edge_hz > 0.0 && edge_hz < BAND_CENTRE) begin
                if (f >= edge_hz + IF_HZ && (best < 0 || f < best_f)) begin
                    best = bank;
                    best_f = f;
                end
            end else if (edge_hz > BAND_CENTRE) begin
                if (f <= edge_hz - IF_HZ && (best < 0 || f > best_f)) begin
                    best = bank;
                    best_f = f;
                end
            end
        end
        if (best < 0)
            for (bank = 0; bank < 8; bank++) begin
                f = lo_hz(bank, code);
                if (best < 0 || $abs(f - BAND_CENTRE) < $abs(best_f - BAND_CENTRE)) begin
                    best = bank;
                    best_f = f;
                end
            end
        return best;
    endfunction

    real    edge_ghz, edge_hz, t_enable, t_done, amp_v, amp_pre;
    real    f_lo, f_tone, f_if, gate_peak, duty, r_switch, r_source, g1, mixer_pole;
    real    network, bb, front_end, gain, kelvin;
    real    s_source, s_network, s_harmonics, s_switch, s_total, nf;
    real    ip3_if, iip3, input_peak, if_peak, compression;
    integer code, bank, harmonic, step_code, calibrate_only, sweep;

    initial begin
        `include "model_parameters.svh"

        if (!$value$plusargs("edge_ghz=%f", edge_ghz))
            edge_ghz = 0.0;
        calibrate_only = $test$plusargs("calibrate_only");
        sweep = $test$plusargs("sweep");
        edge_hz = edge_ghz * 1.0e9;
        kelvin = temperature + 273.15;

        // Calibrate: EN rises 1 ns after a clock edge
        repeat (3) @(posedge clk);
        #1 en = 1'b1;
        t_enable = $realtime;
        while (!done && $realtime - t_enable < 1000.0)
            #0.1;
        if (!done) begin
            $display("model: DONE did not rise within 1000 ns of EN");
            $fatal(1);
        end
        t_done = $realtime;
        #40 amp_v = swing;
        code = tail;
        amp_pre = vco_swing(tail_current(8, base_current, unit_current), tank_resistance, swing_limit);

        $display("tail_code = %0d", code);
        $display("amp_v = %.5f", amp_v);
        $display("amp_pre_v = %.5f", amp_pre);
        $display("amp_pre_error_pct = %.3f", 100.0 * (amp_pre - TARGET_SWING) / TARGET_SWING);
        $display("done_ns = %.3f", t_done - t_enable);
        if (calibrate_only)
            $finish;

        // Pick the bank and place the tone 10 MHz from the LO, on the edge side
        bank = pick_bank(edge_hz, code);
        f_lo = lo_hz(bank, code);
        f_tone = (edge_hz > 0.0 && edge_hz < BAND_CENTRE) ? f_lo - IF_HZ : f_lo + IF_HZ;
        f_if = $abs(f_tone - f_lo);

        // Switches driven from the tank through the coupling capacitors
        gate_peak = coupling * amp_v / 2.0;
        duty = switch_duty(vg - vcm - switch_threshold, gate_peak);
        r_switch = 2.0 * switch_resistance(switch_slope, vg - vcm - switch_onset, gate_peak, duty);
        r_source = network_resistance(f_lo, impedance_f0[bank], impedance_q[bank], impedance_r0[bank]);
        g1 = conversion_gain(duty, 1);
        mixer_pole = mixer_pole_hz(duty, r_source, r_switch, if_capacitance);

        // Conversion gain: network, mixer and its pole, amplifier
        network = network_gain(f_tone, network_f0[bank], network_q[bank], network_gain_f0[bank]);
        front_end = network * g1 * pole_loss(f_if, mixer_pole);
        bb = (10.0 ** (bb_gain_db / 20.0)) * pole_loss(f_if, bb_pole_hz);
        gain = front_end * bb;

        // Noise at 1 MHz IF, DSB, referred to the IF node
        // Both sidebands fold at the fundamental, the network's own resistance at the odd harmonics,
        // and the switches at every harmonic (4.26). The source counts at 290 K.
        network = network_gain(f_lo, network_f0[bank], network_q[bank], network_gain_f0[bank]);
        s_source = 2.0 * g1 * g1 * 4.0 * BOLTZMANN * REFERENCE_KELVIN * PORT_OHM * (network / 2.0) ** 2;
        s_network = 2.0 * g1 * g1 * 4.0 * BOLTZMANN * kelvin * (r_source - PORT_OHM * (network / 2.0) ** 2);
        s_harmonics = 0.0;
        for (harmonic = 3; harmonic <= 7; harmonic += 2)
            s_harmonics += 2.0 * conversion_gain(duty, harmonic) ** 2 * 4.0 * BOLTZMANN * kelvin
                * network_resistance(harmonic * f_lo, impedance_f0[bank], impedance_q[bank], impedance_r0[bank]);
        s_switch = 4.0 * BOLTZMANN * kelvin * r_switch / (2.0 * duty);
        s_total = s_source + s_network + s_harmonics + s_switch + bb_noise * bb_noise;
        nf = 10.0 * $log10(s_total / s_source);

        // Linearity of the amplifier, referred to the port
        ip3_if = intercept_amplitude(transfer_a1, transfer_a3);
        iip3 = port_dbm(ip3_if / front_end);
        input_peak = port_peak(COMPRESSION_DBM);
        if_peak = input_peak * front_end;
        compression = db20(fundamental(if_peak, transfer_a1, transfer_a3, transfer_a5) / (transfer_a1 * if_peak));

        $display("bank_code = %0d", bank);
        $display("lo_ghz = %.6f", f_lo / 1.0e9);
        $display("tone_ghz = %.6f", f_tone / 1.0e9);
        $display("switch_duty = %.4f", duty);
        $display("switch_resistance_ohm = %.2f", r_switch);
        $display("mixer_pole_mhz = %.1f", mixer_pole / 1.0e6);
        $display("network_gain_db = %.3f", db20(network_gain(f_tone, network_f0[bank], network_q[bank], network_gain_f0[bank])));
        $display("conversion_gain_db = %.3f", db20(g1));
        $display("gain_db = %.3f", db20(gain));
        $display("nf_dsb_db = %.3f", nf);
        $display("nf_switch_share = %.4f", s_switch / s_total);
        $display("nf_amplifier_share = %.4f", bb_noise * bb_noise / s_total);
        $display("nf_network_share = %.4f", (s_network + s_harmonics) / s_total);
        $display("iip3_dbm = %.3f", iip3);
        $display("compress_db = %.4f", compression);
        $display("mixer_input_near_ohm = %.1f", mixer_input_near(duty, r_source, r_switch));
        $display("mixer_input_far_ohm = %.1f", mixer_input_far(duty, r_source, r_switch));

        // Curves for the datasheet
        if (sweep) begin
            for (step_code = 0; step_code < 16; step_code++)
                $display("curve swing code %0d %.5f", step_code,
                    vco_swing(tail_current(step_code, base_current, unit_current), tank_resistance, swing_limit));
            for (int level = -60; level <= 0; level += 2) begin
                if_peak = port_peak(level) * front_end;
                $display("curve level dbm %0d %.4f", level,
                    db20(fundamental(if_peak, transfer_a1, transfer_a3, transfer_a5) * bb / (10.0 ** (bb_gain_db / 20.0)) / port_peak(level)));
            end
            for (int offset = -300; offset <= 300; offset += 10) begin
                f_tone = f_lo + offset * 1.0e6;
                f_if = $abs(offset) * 1.0e6 + 1.0;
                $display("curve frequency ghz %.4f %.4f", f_tone / 1.0e9,
                    db20(network_gain(f_tone, network_f0[bank], network_q[bank], network_gain_f0[bank]) * g1
                        * pole_loss(f_if, mixer_pole) * (10.0 ** (bb_gain_db / 20.0)) * pole_loss(f_if, bb_pole_hz)));
            end
        end
        $finish;
    end

endmodule
