// Amplitude search testbench

`timescale 1ns / 1ps

module amp_cal_tb;

    import flex_tank_equations::*;

    localparam real PERIOD_NS = 50.0;
    localparam real DONE_LIMIT_NS = 400.0;
    localparam real SETTLE_NS = 5.0;
    localparam int SWEEP_CASES = 255;
    localparam int HOLD_PERIODS = 6;
    localparam int BANK_STEPS = 8;

    // DONE rises on the seventh rising CLK edge at which EN is high: two edges through the
    // synchroniser, one idle period at code 1000, then one edge for each of the four decisions
    localparam int SYNC_EDGES = 2;
    localparam int IDLE_EDGES = 1;
    localparam int DECISION_EDGES = 4;
    localparam int DONE_EDGES = SYNC_EDGES + IDLE_EDGES + DECISION_EDGES;

    // Typical corner
    localparam real BASE_CURRENT = 1.385e-3;
    localparam real UNIT_CURRENT = 0.0871e-3;
    localparam real TANK_RESISTANCE = 935.0;
    localparam real SWING_LIMIT = 2.851;
    localparam real THRESHOLD = 1.21;

    // Keep every threshold at least 3 mV from the swing at any code. The comparator fires 25 ns
    // after a code step, when the model's swing is still up to about 1 mV from its final value,
    // so a closer case would test the settling and not the search.
    localparam real MARGIN_V = 3.0e-3;

    // Check groups
    localparam int SWEEP = 0;
    localparam int DONE_TIME = 1;
    localparam int HOLD = 2;
    localparam int CLEAR = 3;
    localparam int EDGE = 4;
    localparam int PULSE = 5;
    localparam int BANK = 6;
    localparam int SLEEP = 7;
    localparam int QUIET = 8;
    localparam int WAKE = 9;
    localparam int EARLY = 10;
    localparam int COUNT_EN = 11;
    localparam int PD_PULSE = 12;
    localparam int GROUPS = 13;

    logic       clk = 1'b0;
    logic       en;
    logic       pd;
    logic       enable;
    logic       cmp;
    logic       cmp_detector;
    logic       cmp_toggle = 1'b0;
    logic       scramble = 1'b0;
    logic [3:0] tail;
    logic       done;

    real base_current = BASE_CURRENT;
    real unit_current = UNIT_CURRENT;
    real tank_resistance = TANK_RESISTANCE;
    real swing_limit = SWING_LIMIT;
    real settle_ns = SETTLE_NS;
    real threshold = THRESHOLD;
    real swing;

    int errors = 0;
    int unknown_outputs = 0;
    int samples = 0;
    int checks [GROUPS];
    int failures [GROUPS];
    int unsigned seed = 32'd12345;
    int unsigned delay_seed = 32'd67890;

    real enable_ns = 0.0;
    real done_rise_ns = -1.0;
    real latency_min = 1.0e9;
    real latency_max = 0.0;
    int enable_edges = 0;
    int done_edges = -1;
    int done_edges_min = 1000000;
    int done_edges_max = -1;
    int output_changes = 0;
    int cmp_changes = 0;

    int wake_periods;
    real pd_fall_ns = -1.0;
    real count_end_ns = -1.0;
    real wake_latency_min = 1.0e9;
    real wake_latency_max = 0.0;
    int wake_edges = 0;
    int done_wake_edges = -1;
    int done_wake_edges_min = 1000000;
    int done_wake_edges_max = -1;
    bit asleep = 1'b0;
    int sleep_toggles = 0;
    int sleep_clocks = 0;

    // The front end arms the VCO and the detector with EN and not PD
    assign enable = en & ~pd;

    vco_model vco (
        .en              (enable),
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
        .en                (enable),
        .done              (done),
        .swing             (swing),
        .threshold_rising  (threshold),
        .threshold_falling (threshold),
        .cmp               (cmp_detector)
    );

    amp_cal dut (
        .clk  (clk),
        .en   (en),
        .pd   (pd),
        .cmp  (cmp),
        .tail (tail),
        .done (done)
    );

    // Feed amp_cal from the comparator, or from a source that flips on every falling edge
    assign cmp = scramble ? cmp_toggle : cmp_detector;

    always @(negedge clk)
        if (scramble)
            cmp_toggle <= ~cmp_toggle;

    always #(PERIOD_NS / 2.0) clk = ~clk;

    // Record edges
    always @(posedge done) done_rise_ns = $realtime;
    always @(tail or done) output_changes++;
    always @(cmp) cmp_changes++;

    // Count the rising CLK edges at which EN is high since EN last rose. The count goes up in the
    // active region of the edge, before amp_cal's DONE changes in the nonblocking region, so
    // DONE's rise records the edge that raised it.
    always @(posedge en) begin
        enable_edges = 0;
        done_edges = -1;
    end
    always @(posedge clk)
        if (en === 1'b1)
            enable_edges++;
    always @(posedge done) done_edges = enable_edges;

    // Count the rising CLK edges since PD last fell, and note the last edge of the wake-up count
    always @(negedge pd) begin
        wake_edges = 0;
        done_wake_edges = -1;
        count_end_ns = -1.0;
    end
    always @(posedge clk)
        if (pd === 1'b0) begin
            wake_edges++;
            if (wake_edges == wake_periods)
                count_end_ns = $realtime;
        end
    always @(posedge done) done_wake_edges = wake_edges;

    // Watch amp_cal's own clock and every flop while asleep
    always @(posedge dut.search_clk)
        if (asleep)
            sleep_clocks++;
    always @(dut.awake_meta or dut.awake or dut.wake_count or dut.en_meta or dut.en_sync or dut.code or dut.step or dut.done)
        if (asleep)
            sleep_toggles++;

    // Count unknown output bits just after every clock edge
    always @(clk) begin
        #1.0;
        count_unknown();
    end

    function automatic string group_name(input int group);
        case (group)
            SWEEP:     return "sweep code";
            DONE_TIME: return "enable to done";
            HOLD:      return "hold after done";
            CLEAR:     return "EN low clears";
            EDGE:      return "EN near CLK edge";
            PULSE:     return "short EN pulse";
            BANK:      return "bank change";
            SLEEP:     return "PD high resets";
            QUIET:     return "asleep, CLK on";
            WAKE:      return "wake-up count";
            EARLY:     return "PD low, EN high";
            COUNT_EN:  return "EN during count";
            PD_PULSE:  return "PD pulse";
            default:   return "?";
        endcase
    endfunction

    task automatic check(input int group, input bit pass, input string message);
        checks[group]++;
        if (!pass) begin
            failures[group]++;
            errors++;
            $display("FAIL %.1f ns [%s] %s", $realtime, group_name(group), message);
        end
    endtask

    task automatic count_unknown();
        int count;
        count = 0;
        for (int i = 0; i < 4; i++)
            if (tail[i] !== 1'b0 && tail[i] !== 1'b1)
                count++;
        if (done !== 1'b0 && done !== 1'b1)
            count++;
        if (count > 0)
            $display("UNKNOWN %.1f ns: TAIL %b DONE %b", $realtime, tail, done);
        unknown_outputs += count;
        samples++;
    endtask

    // Draw from a seeded generator
    function automatic real uniform(input real low, input real high);
        seed = seed * 32'd1664525 + 32'd1013904223;
        return low + (high - low) * (real'(seed) / 4294967296.0);
    endfunction

    // Draw PD and EN times from their own generator, so that the sweep keeps its curves
    function automatic real draw_delay(input real low, input real high);
        delay_seed = delay_seed * 32'd1664525 + 32'd1013904223;
        return low + (high - low) * (real'(delay_seed) / 4294967296.0);
    endfunction

    // Find the expected code from the swing law
    function automatic real swing_at(input int code);
        return vco_swing(tail_current(code, base_current, unit_current), tank_resistance, swing_limit);
    endfunction

    function automatic int expected_code(input real level);
        int code;
        code = 0;
        for (int c = 0; c < 16; c++)
            if (swing_at(c) <= level)
                code = c;
        return code;
    endfunction

    function automatic real decision_margin(input real level);
        real margin;
        margin = 1.0e9;
        for (int c = 0; c < 16; c++)
            if ($abs(swing_at(c) - level) < margin)
                margin = $abs(swing_at(c) - level);
        return margin;
    endfunction

    function automatic string curve_text();
        return $sformatf("base %.4f mA, unit %.4f mA, tank %.1f ohm, limit %.3f V, threshold %.4f V, swing %.4f to %.4f V",
                         base_current * 1.0e3, unit_current * 1.0e3, tank_resistance, swing_limit, threshold,
                         swing_at(0), swing_at(15));
    endfunction

    // Draw a curve about the typical one
    task automatic draw_curve();
        base_current = BASE_CURRENT * uniform(0.85, 1.15);
        unit_current = UNIT_CURRENT * uniform(0.85, 1.15);
        tank_resistance = TANK_RESISTANCE * uniform(0.85, 1.15);
        swing_limit = SWING_LIMIT * uniform(0.9, 1.1);
    endtask

    // Place the threshold below code 0, between two codes or above code 15
    task automatic draw_threshold(input int slot);
        if (slot == 0)
            threshold = swing_at(0) - uniform(0.004, 0.25);
        else if (slot == 16)
            threshold = swing_at(15) + uniform(0.004, 0.25);
        else
            threshold = swing_at(slot - 1) + uniform(0.25, 0.75) * (swing_at(slot) - swing_at(slot - 1));
    endtask

    // Raise EN a given time after a rising clock edge
    task automatic raise_enable(input real delay_ns);
        @(posedge clk);
        #(delay_ns);
        en = 1'b1;
        enable_ns = $realtime;
    endtask

    // Drop EN and check the outputs before any clock edge
    task automatic drop_enable(input int group, input string label);
        en = 1'b0;
        #0.5;
        count_unknown();
        check(group, tail === 4'b0000 && done === 1'b0,
              $sformatf("%s: TAIL %b DONE %b 0.5 ns after EN fell", label, tail, done));
    endtask

    // Drop EN 5 ns after a rising edge, then rest two periods
    task automatic end_cycle(input int group, input string label);
        @(posedge clk);
        #5.0;
        drop_enable(group, label);
        repeat (2) @(posedge clk);
    endtask

    // Check that the outputs stay cleared over some periods with EN low
    task automatic check_idle(input int group, input int periods, input string label);
        repeat (periods) begin
            @(posedge clk);
            #1.0;
            check(group, tail === 4'b0000 && done === 1'b0,
                  $sformatf("%s: TAIL %b DONE %b with EN low", label, tail, done));
        end
    endtask

    // Calibrate from EN low and check the code and DONE
    task automatic calibrate(input int group, input string label, input real delay_ns);
        int expected;
        real latency;

        expected = expected_code(threshold);
        check(group, decision_margin(threshold) >= MARGIN_V,
              $sformatf("%s: threshold within %.1f mV of a code's swing (%s)", label, MARGIN_V * 1.0e3, curve_text()));

        raise_enable(delay_ns);
        #(DONE_LIMIT_NS + PERIOD_NS);

        latency = done_rise_ns - enable_ns;
        check(DONE_TIME, done === 1'b1 && done_rise_ns > enable_ns && latency <= DONE_LIMIT_NS,
              $sformatf("%s: DONE %b, %.1f ns after EN", label, done, latency));
        check(DONE_TIME, done_edges == DONE_EDGES,
              $sformatf("%s: DONE rose on rising CLK edge %0d with EN high, expected edge %0d (-1: DONE did not rise)",
                        label, done_edges, DONE_EDGES));
        if (done_rise_ns > enable_ns) begin
            if (latency < latency_min) latency_min = latency;
            if (latency > latency_max) latency_max = latency;
        end
        if (done_edges >= 0) begin
            if (done_edges < done_edges_min) done_edges_min = done_edges;
            if (done_edges > done_edges_max) done_edges_max = done_edges;
        end

        check(group, tail === expected[3:0],
              $sformatf("%s: TAIL %b, expected %b (%s)", label, tail, expected[3:0], curve_text()));
    endtask

    // Flip the comparator on every falling edge after DONE
    task automatic scramble_comparator(input string label);
        logic [3:0] held;
        int changes_before, toggles_before;

        held = tail;
        changes_before = output_changes;
        toggles_before = cmp_changes;
        cmp_toggle = ~cmp_detector;
        scramble = 1'b1;
        repeat (HOLD_PERIODS) @(posedge clk);
        #1.0;
        scramble = 1'b0;

        check(HOLD, cmp_changes - toggles_before >= HOLD_PERIODS,
              $sformatf("%s: CMP changed only %0d times", label, cmp_changes - toggles_before));
        check(HOLD, output_changes == changes_before && tail === held && done === 1'b1,
              $sformatf("%s: TAIL %b DONE %b after %0d output changes, held %b", label, tail, done,
                        output_changes - changes_before, held));
    endtask

    task automatic set_typical();
        base_current = BASE_CURRENT;
        unit_current = UNIT_CURRENT;
        tank_resistance = TANK_RESISTANCE;
        swing_limit = SWING_LIMIT;
        threshold = THRESHOLD;
    endtask

    // Calibrate seeded curves and thresholds
    task automatic run_sweep();
        string label;
        logic [3:0] held;
        $display("sweep: %0d curves, each calibrated with EN after the wake-up and with EN before PD fell", SWEEP_CASES);
        for (int index = 0; index < SWEEP_CASES; index++) begin
            label = $sformatf("sweep %0d", index);
            draw_curve();
            draw_threshold(index % 17);
            calibrate(SWEEP, label, uniform(0.5, PERIOD_NS - 0.5));
            held = tail;
            scramble_comparator(label);
            end_cycle(CLEAR, label);

            label = {label, ", EN before PD fell"};
            calibrate_from_sleep(label, held);
            scramble_comparator(label);
            end_cycle(CLEAR, label);
        end
    endtask

    // Drop EN at each step of the search and after DONE
    task automatic run_clear();
        string label;
        $display("clear: EN low mid-search and after DONE");
        set_typical();
        for (int edges = 1; edges <= 9; edges++) begin
            label = $sformatf("EN low after %0d clock edges", edges);
            raise_enable(10.0);
            repeat (edges) @(posedge clk);
            #5.0;
            drop_enable(CLEAR, label);
            check_idle(CLEAR, 3, label);
            calibrate(CLEAR, {label, ", next cycle"}, 20.0);
            end_cycle(CLEAR, {label, ", next cycle"});
        end
    endtask

    // Raise EN just before and just after a rising clock edge
    task automatic run_edges();
        real latency_before, latency_after;
        $display("edges: EN 1 ns before and 0.1 ns after CLK rises");
        for (int index = 0; index < 4; index++) begin
            if (index == 0) begin
                set_typical();
            end else begin
                draw_curve();
                draw_threshold(4 * index + 1);
            end

            calibrate(EDGE, $sformatf("curve %0d, EN 1 ns before CLK", index), PERIOD_NS - 1.0);
            latency_before = done_rise_ns - enable_ns;
            end_cycle(EDGE, $sformatf("curve %0d, EN 1 ns before CLK", index));

            calibrate(EDGE, $sformatf("curve %0d, EN 0.1 ns after CLK", index), 0.1);
            latency_after = done_rise_ns - enable_ns;
            end_cycle(EDGE, $sformatf("curve %0d, EN 0.1 ns after CLK", index));

            $display("  curve %0d: DONE %.1f ns after EN 1 ns before CLK, %.1f ns after EN 0.1 ns after CLK",
                     index, latency_before, latency_after);
        end
    endtask

    // Pulse EN for less than the synchroniser needs
    task automatic pulse(input real start_ns, input real width_ns, input string label);
        @(posedge clk);
        #(start_ns);
        en = 1'b1;
        #(width_ns);
        drop_enable(PULSE, label);
        check_idle(PULSE, 3, label);
        draw_curve();
        draw_threshold($rtoi(uniform(0.0, 17.0)));
        calibrate(PULSE, {label, ", next cycle"}, 20.0);
        end_cycle(PULSE, {label, ", next cycle"});
    endtask

    task automatic run_pulses();
        $display("pulses: EN high for 10 ns and 60 ns");
        pulse(10.0, 10.0, "10 ns pulse between edges");
        pulse(45.0, 10.0, "10 ns pulse across a rising edge");
        pulse(5.0, 60.0, "60 ns pulse across one rising edge");
        pulse(45.0, 60.0, "60 ns pulse across two rising edges");
    endtask

    // Step the tank resistance by 10 to 20% for each change of BANK
    function automatic real bank_step(input int index);
        case (index)
            0: return 0.86;
            1: return 1.17;
            2: return 1.11;
            3: return 0.84;
            4: return 0.89;
            5: return 1.20;
            6: return 0.82;
            default: return 1.14;
        endcase
    endfunction

    task automatic run_bank();
        logic [3:0] held;
        string label;

        $display("bank: %0d changes with EN cycled", BANK_STEPS);
        set_typical();
        calibrate(BANK, "bank start", 20.0);

        for (int index = 0; index < BANK_STEPS; index++) begin
            label = $sformatf("bank change %0d, tank %.1f ohm", index, tank_resistance * bank_step(index));
            held = tail;
            tank_resistance = tank_resistance * bank_step(index);
            repeat (2) @(posedge clk);
            #1.0;
            check(BANK, tail === held && done === 1'b1,
                  $sformatf("%s: TAIL %b DONE %b before EN cycled, held %b", label, tail, done, held));
            end_cycle(BANK, label);
            calibrate(BANK, label, 20.0);
            $display("  %s: TAIL %b", label, tail);
        end
        end_cycle(BANK, "bank end");
    endtask

    // Flops of amp_cal, for the sleep checks
    function automatic string state_text();
        return $sformatf("PD sync %b%b, wake count %0d, EN sync %b%b, code %b, step %0d, DONE %b",
                         dut.awake_meta, dut.awake, dut.wake_count, dut.en_meta, dut.en_sync, dut.code,
                         dut.step, dut.done);
    endfunction

    function automatic bit state_cleared();
        return dut.awake_meta === 1'b0 && dut.awake === 1'b0 && dut.wake_count === 0 && dut.en_meta === 1'b0
               && dut.en_sync === 1'b0 && dut.code === 4'b1000 && dut.step === 3'd0 && dut.done === 1'b0;
    endfunction

    // Raise PD and check that every flop clears before any clock edge
    task automatic enter_sleep(input int group, input string label);
        pd = 1'b1;
        #0.5;
        count_unknown();
        check(group, tail === 4'b0000 && done === 1'b0,
              $sformatf("%s: TAIL %b DONE %b 0.5 ns after PD rose", label, tail, done));
        check(group, state_cleared(), $sformatf("%s: %s 0.5 ns after PD rose", label, state_text()));
    endtask

    // Hold PD high with CLK running, optionally raise EN, and check that nothing moves
    task automatic hold_sleep(input int periods, input bit raise_en, input string label);
        int changes_before;

        changes_before = output_changes;
        sleep_clocks = 0;
        sleep_toggles = 0;
        asleep = 1'b1;
        for (int period = 0; period < periods; period++) begin
            @(posedge clk);
            if (raise_en && period == 0) begin
                #(draw_delay(0.5, PERIOD_NS - 0.5));
                en = 1'b1;
                enable_ns = $realtime;
            end
        end
        #1.0;
        asleep = 1'b0;

        check(QUIET, output_changes == changes_before && tail === 4'b0000 && done === 1'b0,
              $sformatf("%s: TAIL %b DONE %b after %0d output changes with PD high", label, tail, done,
                        output_changes - changes_before));
        check(QUIET, sleep_clocks == 0 && sleep_toggles == 0,
              $sformatf("%s: %0d gated clock edges and %0d flop changes with PD high", label, sleep_clocks,
                        sleep_toggles));
    endtask

    // Drop PD and note the time here, since the callers use it before the edge monitor runs
    task automatic drop_pd();
        pd = 1'b0;
        pd_fall_ns = $realtime;
    endtask

    // Drop PD a given time after a rising clock edge
    task automatic leave_sleep(input real delay_ns);
        @(posedge clk);
        #(delay_ns);
        drop_pd();
    endtask

    // Wait for DONE after PD fell and check its edge, its time and the code. EN rose after
    // enable_edge rising CLK edges of the wake-up, or before PD fell when enable_edge is 0.
    task automatic check_wake(input int group, input string label, input int enable_edge);
        int expected, done_edge;
        real start_ns, latency;

        expected = expected_code(threshold);
        check(group, decision_margin(threshold) >= MARGIN_V,
              $sformatf("%s: threshold within %.1f mV of a code's swing (%s)", label, MARGIN_V * 1.0e3, curve_text()));

        done_edge = (enable_edge > wake_periods ? enable_edge : wake_periods) + DONE_EDGES;
        #(pd_fall_ns + (done_edge + 1) * PERIOD_NS - $realtime);

        start_ns = enable_ns > count_end_ns ? enable_ns : count_end_ns;
        latency = done_rise_ns - start_ns;
        check(group, done === 1'b1 && count_end_ns > pd_fall_ns && done_rise_ns > start_ns && latency <= DONE_LIMIT_NS,
              $sformatf("%s: DONE %b, %.1f ns after the later of EN and the end of the wake-up count", label, done,
                        latency));
        check(group, done_wake_edges == done_edge,
              $sformatf("%s: DONE rose on rising CLK edge %0d after PD fell, expected edge %0d with a wake-up count of %0d (-1: DONE did not rise)",
                        label, done_wake_edges, done_edge, wake_periods));
        if (done_rise_ns > start_ns) begin
            if (latency < wake_latency_min) wake_latency_min = latency;
            if (latency > wake_latency_max) wake_latency_max = latency;
        end
        if (enable_edge == 0 && done_wake_edges >= 0) begin
            if (done_wake_edges < done_wake_edges_min) done_wake_edges_min = done_wake_edges;
            if (done_wake_edges > done_wake_edges_max) done_wake_edges_max = done_wake_edges;
        end

        check(group, tail === expected[3:0],
              $sformatf("%s: TAIL %b, expected %b (%s)", label, tail, expected[3:0], curve_text()));
    endtask

    // Sleep with EN rising, wake, and compare the code with the one from EN after the wake-up
    task automatic calibrate_from_sleep(input string label, input logic [3:0] reference);
        @(posedge clk);
        #(draw_delay(0.5, PERIOD_NS - 0.5));
        enter_sleep(SLEEP, label);
        hold_sleep(3, 1'b1, label);
        leave_sleep(draw_delay(0.5, PERIOD_NS - 0.5));
        check_wake(EARLY, label, 0);
        check(EARLY, tail === reference, $sformatf("%s: TAIL %b, EN after the wake-up held %b", label, tail, reference));
    endtask

    // Raise PD at each step of a search and of a wake-up, with EN held high
    task automatic run_sleep_reset();
        string label;
        $display("sleep: PD high at each step of a search and of the wake-up count, EN high");
        set_typical();
        for (int edges = 1; edges <= 9; edges++) begin
            label = $sformatf("PD high after %0d clock edges with EN high", edges);
            raise_enable(10.0);
            repeat (edges) @(posedge clk);
            #(draw_delay(1.0, PERIOD_NS - 1.0));
            enter_sleep(SLEEP, label);
            hold_sleep(2, 1'b0, label);
            leave_sleep(draw_delay(0.5, PERIOD_NS - 0.5));
            check_wake(SLEEP, label, 0);
            end_cycle(SLEEP, label);
        end

        for (int edges = 0; edges <= wake_periods + 1; edges++) begin
            label = $sformatf("PD high again %0d clock edges into the wake-up", edges);
            raise_enable(10.0);
            @(posedge clk);
            #5.0;
            enter_sleep(SLEEP, {label, ", first"});
            hold_sleep(1, 1'b0, label);
            leave_sleep(20.0);
            repeat (edges) @(posedge clk);
            #5.0;
            enter_sleep(SLEEP, label);
            hold_sleep(1, 1'b0, label);
            leave_sleep(20.0);
            check_wake(SLEEP, label, 0);
            end_cycle(SLEEP, label);
        end
    endtask

    // Release PD with EN high, 1 ns before and 0.1 ns after a rising clock edge
    task automatic run_wake();
        string label;
        $display("wake: PD low with EN high, 1 ns before and 0.1 ns after CLK rises, count of %0d", wake_periods);
        for (int index = 0; index < 4; index++) begin
            if (index == 0) begin
                set_typical();
            end else begin
                draw_curve();
                draw_threshold(4 * index + 3);
            end

            for (int late = 0; late < 2; late++) begin
                label = $sformatf("curve %0d, PD low %s", index, late ? "0.1 ns after CLK" : "1 ns before CLK");
                @(posedge clk);
                #5.0;
                enter_sleep(WAKE, label);
                en = 1'b1;
                enable_ns = $realtime;
                hold_sleep(2, 1'b0, label);
                leave_sleep(late ? 0.1 : PERIOD_NS - 1.0);
                check_wake(WAKE, label, 0);
                $display("  %s: DONE %.1f ns after PD fell, on rising CLK edge %0d", label, done_rise_ns - pd_fall_ns,
                         done_wake_edges);
                end_cycle(WAKE, label);
            end
        end
    endtask

    // Raise EN a given time after a rising clock edge of the wake-up count
    task automatic enable_in_count(input int edges, input real delay_ns);
        string label;
        label = $sformatf("EN %.1f ns after wake-up edge %0d", delay_ns, edges);
        @(posedge clk);
        #5.0;
        enter_sleep(COUNT_EN, label);
        hold_sleep(2, 1'b0, label);
        leave_sleep(20.0);
        repeat (edges) @(posedge clk);
        #(delay_ns);
        en = 1'b1;
        enable_ns = $realtime;
        check_wake(COUNT_EN, label, edges);

        // From the end of the count on, the timing is that of EN alone
        if (edges >= wake_periods)
            check(COUNT_EN, done_edges == DONE_EDGES,
                  $sformatf("%s: DONE rose on rising CLK edge %0d with EN high, expected edge %0d", label, done_edges,
                            DONE_EDGES));
        end_cycle(COUNT_EN, label);
    endtask

    task automatic run_count_enable();
        $display("count: EN rising at each clock period of the wake-up count and after it");
        set_typical();
        for (int edges = 0; edges <= wake_periods + 2; edges++)
            enable_in_count(edges, edges == 0 ? 10.0 : draw_delay(0.5, PERIOD_NS - 0.5));
        enable_in_count(wake_periods - 1, PERIOD_NS - 1.0);
        enable_in_count(wake_periods, 0.1);
    endtask

    // Pulse PD during a search with EN held high
    task automatic pd_pulse(input int edges, input real start_ns, input real width_ns, input string label);
        draw_curve();
        draw_threshold($rtoi(uniform(0.0, 17.0)));
        raise_enable(10.0);
        repeat (edges) @(posedge clk);
        #(start_ns);
        enter_sleep(PD_PULSE, label);
        #(width_ns - 0.5);
        drop_pd();
        check_wake(PD_PULSE, label, 0);
        end_cycle(PD_PULSE, label);
    endtask

    task automatic run_pd_pulses();
        $display("PD pulses: 2 to 60 ns during a search and after DONE");
        pd_pulse(2, 10.0, 10.0, "10 ns PD pulse with CLK high, edge 2");
        pd_pulse(3, 30.0, 10.0, "10 ns PD pulse with CLK low, edge 3");
        pd_pulse(4, 45.0, 10.0, "10 ns PD pulse across a rising edge, edge 4");
        pd_pulse(5, 5.0, 60.0, "60 ns PD pulse across one rising edge, edge 5");
        pd_pulse(6, 45.0, 60.0, "60 ns PD pulse across two rising edges, edge 6");
        pd_pulse(7, 47.0, 2.0, "2 ns PD pulse ending 1 ns before a rising edge, edge 7");
        pd_pulse(1, 26.0, 2.0, "2 ns PD pulse after CLK falls, edge 1");
        pd_pulse(9, 30.0, 10.0, "10 ns PD pulse after DONE");
    endtask

    initial begin
        foreach (checks[group]) begin
            checks[group] = 0;
            failures[group] = 0;
        end

        wake_periods = dut.WAKE_PERIODS;

        // Hold EN low from time 0 as the reset, with PD low. The zero delay lets amp_cal's flops
        // reach their event controls first, so that they see EN fall from X.
        #0 begin
            pd = 1'b0;
            en = 1'b0;
        end
        #0.5;
        $display("reset: EN low from time 0");
        count_unknown();
        check(CLEAR, tail === 4'b0000 && done === 1'b0, $sformatf("reset: TAIL %b DONE %b", tail, done));
        check_idle(CLEAR, 3, "reset");

        // Sleep, then wake with EN low
        $display("reset: PD high, then a wake-up count of %0d with EN low", wake_periods);
        enter_sleep(SLEEP, "reset");
        hold_sleep(3, 1'b0, "reset");
        leave_sleep(20.0);
        check_idle(SLEEP, wake_periods + 2, "wake-up");

        run_sweep();
        run_clear();
        run_edges();
        run_pulses();
        run_bank();
        run_sleep_reset();
        run_wake();
        run_count_enable();
        run_pd_pulses();

        $display("summary");
        for (int group = 0; group < GROUPS; group++)
            $display("  %-16s %4d checks, %0d failed", group_name(group), checks[group], failures[group]);
        $display("  enable to done   %.1f to %.1f ns", latency_min, latency_max);
        $display("  enable to done   rising CLK edge %0d to %0d with EN high", done_edges_min, done_edges_max);
        $display("  wake-up to done  %.1f to %.1f ns after the later of EN and the count's end", wake_latency_min,
                 wake_latency_max);
        $display("  PD low to done   rising CLK edge %0d to %0d with EN high, count of %0d", done_wake_edges_min,
                 done_wake_edges_max, wake_periods);
        $display("  output samples   %0d", samples);

        $display("errors = %0d", errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
