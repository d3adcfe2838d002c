`timescale 1ns / 1ps

module sequencer_tb;

    localparam int WAKE_SLOTS = 48;
    localparam int RESET_SLOTS = 5;
    localparam real PERIOD = 20.0;

    // first valid decision within 8 scan cycles of release
    localparam int WAKE_LIMIT = 8 * 16;

    // all-pixel reset of at least 2 scan cycles
    localparam int WAIT_LEAST = 2 * 16;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        power_down;
    logic        q;
    logic [2:0]  gain;
    logic [2:0]  osr;
    logic        hold;
    logic [3:0]  hold_column;
    logic [15:0] sel, fb, rst;
    logic        analog_enable, lclk_enable, phase_enable, gain0;
    logic [7:1]  tsel;
    logic        bit_out, bit_valid, frame_start;
    logic [3:0]  bit_column;

    scan_sequencer sequencer (.*);

    cunpixrow_model row (
        .clk, .analog_enable, .lclk_enable, .phase_enable, .gain0, .tsel, .sel, .fb, .rst, .q
    );

    always #(PERIOD / 2) clk = ~clk;

    // failure log
    longint slot = 0;
    int failures = 0;
    string check_names [$];
    int    check_failures [$];
    int    shown = 0;

    function automatic void fail(string check, string detail);
        int found;
        failures++;
        found = -1;
        foreach (check_names[i]) if (check_names[i] == check) found = i;
        if (found < 0) begin
            check_names.push_back(check);
            check_failures.push_back(1);
        end else begin
            check_failures[found]++;
        end
        if (shown < 60) begin
            $display("FAIL %s at %.1f ns (slot %0d): %s", check, $realtime, slot, detail);
            shown++;
        end
    endfunction

    function automatic int one_hot_index(logic [15:0] word);
        if ($countones(word) != 1) return -1;
        for (int i = 0; i < 16; i++) if (word[i]) return i;
        return -1;
    endfunction

    // what the bench has set
    int  frame_samples;
    bit  held_mode;
    bit  need_wait;
    bit  watch_wakeup;
    int  release_slot;
    real light [16];

    // slot state
    logic   q_edge;
    logic   phase_at_edge;
    logic   power_down_edge;
    int     down_edges = 0;
    int     wait_length = 0;
    bit     in_wait = 0;
    bit     was_run = 0;
    int     last_column = -1;
    logic [15:0] last_rst = '0;

    // coverage
    int decisions_seen = 0;
    int packets_seen = 0;
    int frames_seen = 0;
    int held_frames_seen = 0;
    int waits_seen = 0;

    // per pixel
    int  frame_position [16];
    bit  reset_done [16];
    int  reset_left [16];
    int  count [16];
    int  last_count [16];

    task automatic forget_frames();
        for (int i = 0; i < 16; i++) begin
            frame_position[i] = -1;
            reset_done[i] = 0;
            reset_left[i] = 0;
            count[i] = 0;
        end
    endtask

    initial begin
        forget_frames();
        for (int i = 0; i < 16; i++) last_count[i] = -1;
    end

    always @(posedge clk) begin
        q_edge = q;
        power_down_edge = power_down;
        #1 phase_at_edge = phase_enable;
    end

    always @(negedge clk) begin
        #1 if (rst_n === 1'b1) check_slot();
        slot++;
    end

    // slot checks, made mid-slot once both enable edges have passed
    task automatic check_slot();
        bit run, waiting, off;
        int column, decided;
        logic [15:0] fb_expected;
        logic [7:1] tsel_expected;

        if ((^{sel, fb, rst, analog_enable, lclk_enable, phase_enable, gain0, tsel,
                        bit_out, bit_column, bit_valid, frame_start}) === 1'bx) begin
            fail("unknown_output", $sformatf("sel %h fb %h rst %h enables %b%b%b gain0 %b tsel %b bit %b %h %b %b",
                                             sel, fb, rst, analog_enable, phase_enable, lclk_enable, gain0, tsel,
                                             bit_out, bit_column, bit_valid, frame_start));
            return;
        end

        // gain pins
        tsel_expected = gain == 3'd0 ? 7'b0 : 7'(1) << (gain - 1);
        if (gain0 !== (gain == 3'd0)) fail("gain0", $sformatf("gain0 = %b at gain %0d", gain0, gain));
        if (tsel !== tsel_expected) fail("tsel", $sformatf("tsel = %b at gain %0d", tsel, gain));

        down_edges = power_down_edge === 1'b1 ? down_edges + 1 : 0;
        run = lclk_enable;
        waiting = analog_enable && phase_at_edge && phase_enable && !lclk_enable;
        off = down_edges >= 4;

        // power-down
        if (off && (analog_enable || lclk_enable || phase_enable || sel != '0 || fb != '0 || rst != '0))
            fail("power_down_off", $sformatf("enables %b%b%b sel %h fb %h rst %h after four slots of power-down",
                                             analog_enable, phase_enable, lclk_enable, sel, fb, rst));

        if (!run && fb != '0) fail("fb_outside_run", $sformatf("fb = %h while lclk_enable is low", fb));
        if (!run && bit_valid) fail("bit_valid_outside_run", "a decision reported while lclk_enable is low");
        if ((fb & rst) != '0) fail("fb_and_rst", $sformatf("fb %h and rst %h on one pixel", fb, rst));

        // wake-up wait and the all-pixel reset
        if (waiting) begin
            if (!in_wait) begin
                wait_length = 0;
                waits_seen++;
            end
            in_wait = 1;
            wait_length++;
            need_wait = 0;
            if (rst != '1) fail("wait_reset", $sformatf("rst = %h in the wait", rst));
            if (sel != '1) fail("wait_select", $sformatf("sel = %h in the wait", sel));
            forget_frames();
        end else if (in_wait) begin
            in_wait = 0;
            if (run && (wait_length != WAKE_SLOTS || wait_length < WAIT_LEAST))
                fail("wait_length", $sformatf("%0d wait slots against %0d", wait_length, WAKE_SLOTS));
        end

        if (!run && !waiting) forget_frames();

        if (watch_wakeup && slot - release_slot > WAKE_LIMIT) begin
            fail("wakeup_late", $sformatf("no decision within %0d slots of release", WAKE_LIMIT));
            watch_wakeup = 0;
        end

        if (run) begin
            column = one_hot_index(sel);
            if (column < 0) fail("sel_one_hot", $sformatf("sel = %h", sel));
            else if (held_mode && column != hold_column)
                fail("held_select", $sformatf("sel on %0d, held pixel %0d", column, hold_column));
            else if (!held_mode && was_run && last_column >= 0 && column != (last_column + 1) % 16)
                fail("scan_order", $sformatf("sel on %0d after %0d", column, last_column));

            // the decision of the previous slot
            decided = was_run ? last_column : -1;
            fb_expected = '0;
            if (bit_valid) begin
                if (need_wait) fail("hold_change_reset", "a decision reported before the reset that a hold change needs");
                watch_wakeup = 0;
                if (decided < 0 || bit_column != decided)
                    fail("bit_column", $sformatf("bit_column %0d, decided pixel %0d", bit_column, decided));
                if (bit_out !== q_edge) fail("bit_out", $sformatf("bit_out %b, q %b", bit_out, q_edge));
                if (decided >= 0 && last_rst[decided])
                    fail("decision_in_reset", $sformatf("pixel %0d reported from a slot in reset", decided));
                if (decided >= 0 && !reset_done[decided])
                    fail("decision_before_reset", $sformatf("pixel %0d reported before its own reset ended", decided));
                decisions_seen++;
                track_frame(int'(bit_column), fb_expected);
            end else if (decided >= 0 && reset_done[decided] && !last_rst[decided]) begin
                fail("decision_dropped", $sformatf("pixel %0d evaluated out of reset but not reported", decided));
            end
            if (fb !== fb_expected) fail("fb", $sformatf("fb = %h, expected %h", fb, fb_expected));
            if (fb != '0) packets_seen++;

            // resets
            for (int i = 0; i < 16; i++) begin
                bit window, other;
                window = reset_left[i] > 0;
                other = held_mode && i != hold_column;
                if ((window || other) && !rst[i])
                    fail(window ? "frame_reset" : "held_others_reset", $sformatf("pixel %0d not in reset", i));
                if (!window && !other && reset_done[i] && rst[i])
                    fail("stray_reset", $sformatf("pixel %0d in reset outside its window", i));
                if (window) reset_left[i]--;
                if (!rst[i] && last_rst[i]) reset_done[i] = 1;
            end
        end

        was_run = run;
        last_column = run ? one_hot_index(sel) : -1;
        last_rst = rst;
    endtask

    // frame bookkeeping of one reported decision
    task automatic track_frame(int pixel, inout logic [15:0] fb_expected);
        if (frame_start) begin
            if (frame_position[pixel] >= 0 && frame_position[pixel] != frame_samples)
                fail("frame_length", $sformatf("pixel %0d frame of %0d samples against %0d",
                                               pixel, frame_position[pixel], frame_samples));
            frame_position[pixel] = 1;
            count[pixel] = 0;
        end else if (frame_position[pixel] < 0) begin
            fail("frame_start", $sformatf("first decision of pixel %0d without frame_start", pixel));
            frame_position[pixel] = 1;
        end else begin
            frame_position[pixel]++;
            if (frame_position[pixel] > frame_samples)
                fail("frame_length", $sformatf("pixel %0d frame passes %0d samples", pixel, frame_samples));
        end
        count[pixel] += bit_out;

        if (frame_position[pixel] == frame_samples) begin
            reset_left[pixel] = RESET_SLOTS;
            last_count[pixel] = count[pixel];
            frames_seen++;
            if (held_mode) held_frames_seen++;
        end else if (bit_out) begin
            fb_expected[pixel] = 1'b1;
        end
    endtask

    // every enable keeps its order and its clock edge
    realtime rise_time = -1.0, fall_time = -1.0;
    always @(posedge clk) rise_time = $realtime;
    always @(negedge clk) fall_time = $realtime;

    always @(lclk_enable)
        if (rst_n === 1'b1 && $realtime != rise_time)
            fail("lclk_enable_edge", "lclk_enable changed away from a rising clk edge");

    always @(phase_enable)
        if (rst_n === 1'b1 && $realtime != fall_time)
            fail("phase_enable_edge", "phase_enable changed away from a falling clk edge");

    // each enable rises only after the one before it is up
    realtime analog_rise = -1.0, phase_rise = -1.0;
    always @(posedge analog_enable) analog_rise = $realtime;
    always @(posedge phase_enable) begin
        phase_rise = $realtime;
        if (rst_n === 1'b1 && !(analog_enable && analog_rise < $realtime))
            fail("enable_order", "phase_enable rose without analog_enable up before it");
    end
    always @(posedge lclk_enable)
        if (rst_n === 1'b1 && !(phase_enable && phase_rise < $realtime))
            fail("enable_order", "lclk_enable rose without phase_enable up before it");

    always @(analog_enable or phase_enable or lclk_enable) begin
        #0.001;
        if (rst_n === 1'b1 && ((lclk_enable && !phase_enable) || (phase_enable && !analog_enable)))
            fail("enable_order", $sformatf("analog %b phase %b lclk %b", analog_enable, phase_enable, lclk_enable));
    end

    // stimulus
    task automatic slots(int n);
        repeat (n) @(posedge clk);
    endtask

    // packets from the model's own parameter file
    real packet [8];

    task automatic read_packets();
        string path, name;
        real value;
        int file, found;
        found = 0;
        if (!$value$plusargs("model_params=%s", path)) begin
            fail("parameters", "no +model_params=FILE");
            return;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            fail("parameters", {"cannot read ", path});
            return;
        end
        while (!$feof(file))
            if ($fscanf(file, "%s %f\n", name, value) == 2)
                for (int g = 0; g < 8; g++)
                    if (name == $sformatf("q%0d_fc", g)) begin
                        packet[g] = 1e-15 * value;
                        found++;
                    end
        $fclose(file);
        if (found != 8) fail("parameters", $sformatf("%0d of the eight packets in %s", found, path));
    endtask

    // scrambled 2% to 80% of full scale, one packet per scan cycle
    task automatic settle_light(int gain_setting);
        int order [16] = '{9, 2, 14, 5, 11, 0, 7, 13, 3, 15, 6, 10, 1, 12, 4, 8};
        real full_scale;
        full_scale = packet[gain_setting] / (16 * PERIOD * 1e-9);
        for (int i = 0; i < 16; i++) begin
            light[i] = full_scale * (0.02 + 0.78 * order[i] / 15.0);
            row.set_photocurrent(i, light[i]);
        end
    endtask

    task automatic enter_power_down();
        #3.7 power_down = 1'b1;
        watch_wakeup = 0;
        slots(6);
    endtask

    task automatic wake(bit held, int column, int setting_gain, int setting_osr);
        gain = 3'(setting_gain);
        osr = 3'(setting_osr);
        hold = held;
        hold_column = 4'(column);
        held_mode = held;
        frame_samples = 16 << setting_osr;
        slots(2);
        #6.1 power_down = 1'b0;
        watch_wakeup = 1;
        release_slot = slot;
    endtask

    task automatic change_hold(bit held, int column);
        @(posedge clk);
        #4.3;
        hold = held;
        hold_column = 4'(column);
        @(posedge clk);
        held_mode = held;
        need_wait = 1;
    endtask

    task automatic scan_frames(int n);
        slots(WAKE_SLOTS + 24 + n * (held_mode ? frame_samples + RESET_SLOTS : 16 * frame_samples));
    endtask

    // counts of the last whole frame follow the light along a straight line
    task automatic check_counts(string where);
        real sx, sy, sxx, sxy, slope, offset, worst, span;
        int n;
        sx = 0; sy = 0; sxx = 0; sxy = 0; n = 16;
        span = 0;
        for (int i = 0; i < 16; i++)
            for (int j = 0; j < 16; j++)
                if (light[i] - light[j] > span) span = light[i] - light[j];
        for (int i = 0; i < 16; i++) begin
            if (last_count[i] < 0) begin
                fail("counts", $sformatf("%s: pixel %0d finished no frame", where, i));
                return;
            end
            sx += light[i]; sy += last_count[i]; sxx += light[i] * light[i]; sxy += light[i] * last_count[i];
        end
        slope = (n * sxy - sx * sy) / (n * sxx - sx * sx);
        offset = (sy - slope * sx) / n;
        worst = 0;
        for (int i = 0; i < 16; i++) begin
            real error;
            error = last_count[i] - (offset + slope * light[i]);
            if (error < 0) error = -error;
            if (error > worst) worst = error;
        end
        begin
            string line;
            line = "";
            for (int i = 0; i < 16; i++) line = {line, $sformatf(" %0d", last_count[i])};
            $display("counts %s:%s, fit error %.2f counts", where, line, worst);
        end
        if (worst > 1.5) fail("counts", $sformatf("%s: fit error %.2f counts", where, worst));
        if (slope * span < frame_samples / 4.0)
            fail("counts", $sformatf("%s: counts span %.1f of %0d", where, slope * span, frame_samples));
    endtask

    task automatic clear_counts();
        for (int i = 0; i < 16; i++) last_count[i] = -1;
    endtask

    initial begin
        if (sequencer.WAKE_SLOTS != WAKE_SLOTS || sequencer.RESET_SLOTS != RESET_SLOTS)
            fail("parameters", $sformatf("the sequencer waits %0d slots and resets for %0d, the bench expects %0d and %0d",
                                         sequencer.WAKE_SLOTS, sequencer.RESET_SLOTS, WAKE_SLOTS, RESET_SLOTS));
        for (int g = 0; g < 8; g++) packet[g] = 0.0;
        read_packets();

        power_down = 1'b1;
        hold = 1'b0;
        hold_column = 4'd0;
        gain = 3'd0;
        osr = 3'd4;
        frame_samples = 256;
        held_mode = 0;
        need_wait = 0;
        watch_wakeup = 0;
        rst_n = 1'b0;
        slots(3);
        #2.5 rst_n = 1'b1;
        slots(8);

        // an osr above 4 keeps the frame of 256 samples that reset sets
        settle_light(0);
        wake(0, 0, 0, 7);
        frame_samples = 256;
        scan_frames(2);
        enter_power_down();

        // scan at gain 0, every frame length
        for (int setting = 0; setting <= 4; setting++) begin
            wake(0, 0, 0, setting);
            clear_counts();
            scan_frames(2);
            check_counts($sformatf("scan, gain 0, osr %0d", setting));
            enter_power_down();
        end

        // every gain, with power-down entered in mid-frame
        for (int setting = 1; setting <= 7; setting++) begin
            settle_light(setting);
            wake(0, 0, setting, setting % 3);
            scan_frames(1);
            slots(37 * setting);
            enter_power_down();
        end

        // held mode entered and left while scanning
        settle_light(0);
        wake(0, 0, 0, 1);
        scan_frames(1);
        change_hold(1, 5);
        scan_frames(3);
        change_hold(0, 5);
        clear_counts();
        scan_frames(2);
        check_counts("scan after held mode, osr 1");
        enter_power_down();

        // held mode from release, and power-down in held mode
        for (int setting = 0; setting <= 4; setting++) begin
            wake(1, (7 * setting + 15) % 16, 7 - setting, setting);
            scan_frames(3);
            enter_power_down();
        end
        wake(1, 15, 3, 0);
        scan_frames(2);
        change_hold(0, 15);
        scan_frames(1);

        // held mode requested during the wait
        enter_power_down();
        settle_light(1);
        wake(0, 0, 1, 0);
        slots(30);
        change_hold(1, 9);
        scan_frames(2);
        change_hold(0, 9);
        scan_frames(1);

        // power-down during the wait and short requests
        enter_power_down();
        wake(0, 0, 2, 0);
        slots(20);
        enter_power_down();
        wake(0, 0, 2, 0);
        scan_frames(1);
        #5.2 power_down = 1'b1;
        #7.0 power_down = 1'b0;
        scan_frames(1);
        #13.0 power_down = 1'b1;
        #30.0 power_down = 1'b0;
        scan_frames(1);
        enter_power_down();
        slots(10);

        $display("checked %0d decisions, %0d packets, %0d whole frames (%0d held) and %0d waits",
                 decisions_seen, packets_seen, frames_seen, held_frames_seen, waits_seen);
        foreach (check_names[i]) $display("check %s failed %0d times", check_names[i], check_failures[i]);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #50ms;
        fail("timeout", "the bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
