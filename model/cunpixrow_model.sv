`timescale 1ns / 1fs

module cunpixrow_model (
    input  logic       clk,
    input  logic       analog_enable, lclk_enable, phase_enable, gain0,
    input  logic [7:1] tsel,
    input  logic [15:0] sel, fb, rst,
    output logic       q
);

    localparam real ELECTRON = 1.602176634e-19;

    // forward-bias level of a floating photodiode
    localparam real PD_FLOOR = -0.4;

    // per-corner parameters
    real vrst, vthr, cpd, latch_offset, latch_delay, latch_noise, ktc_noise, reset_step;
    real lclk_delay, release_delay;
    real packet [8];
    real cx [8];

    // photodiodes
    real pd [16];
    real photocurrent [16];
    real dark_current;
    realtime updated [16];

    int seed;

    // parameter file as read
    string names [64];
    real values [64];
    int entries;

    function automatic real parameter_value(input string name);
        for (int k = 0; k < entries; k++) if (names[k] == name) return values[k];
        $fatal(1, "cunpixrow_model: parameter %s missing from the parameter file", name);
        return 0.0;
    endfunction

    // standard normal sample
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    initial begin
        string path, name;
        real value;
        int file, fields;

        if (!$value$plusargs("model_params=%s", path)) $fatal(1, "cunpixrow_model: no +model_params=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cunpixrow_model: cannot open %s", path);
        entries = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %f\n", name, value);
            if (fields == 2) begin
                if (entries == 64) $fatal(1, "cunpixrow_model: more than 64 parameters in %s", path);
                names[entries] = name;
                values[entries] = value;
                entries++;
            end else if (fields > 0) $fatal(1, "cunpixrow_model: unreadable line in %s", path);
        end
        $fclose(file);

        vrst = parameter_value("vrst_v");
        vthr = parameter_value("vthr_v");
        cpd = 1e-15 * parameter_value("cpd_ff");
        latch_offset = 1e-3 * parameter_value("latch_offset_mv");
        latch_delay = parameter_value("latch_delay_ns");
        latch_noise = 1e-6 * parameter_value("latch_noise_uv");
        ktc_noise = 1e-6 * parameter_value("ktc_noise_uv");
        reset_step = 1e-3 * parameter_value("reset_step_mv");
        lclk_delay = parameter_value("lclk_delay_ns");
        release_delay = parameter_value("release_delay_ns");
        for (int g = 0; g < 8; g++) begin
            packet[g] = 1e-15 * parameter_value($sformatf("q%0d_fc", g));
            cx[g] = 1e-15 * parameter_value($sformatf("cx%0d_ff", g));
        end
        if (cpd <= 0.0) $fatal(1, "cunpixrow_model: cpd_ff must be positive");

        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        dark_current = 0.0;
        for (int i = 0; i < 16; i++) begin
            pd[i] = vrst + reset_step;
            photocurrent[i] = 0.0;
            updated[i] = 0.0;
        end
        q = 1'b0;
    end

    // photocurrent and dark current, with shot noise, up to now
    task automatic integrate(input int i);
        real seconds, current, charge;
        seconds = 1e-9 * ($realtime - updated[i]);
        updated[i] = $realtime;
        if (seconds <= 0.0) return;
        current = photocurrent[i] + dark_current;
        charge = current * seconds;
        if (current > 0.0) charge += normal() * $sqrt(ELECTRON * charge);
        pd[i] -= charge / cpd;
        if (pd[i] < PD_FLOOR) pd[i] = PD_FLOOR;
    endtask

    task automatic set_photocurrent(input int column, input real amps);
        integrate(column);
        photocurrent[column] = amps;
    endtask

    task automatic set_dark_current(input real amps);
        for (int i = 0; i < 16; i++) integrate(i);
        dark_current = amps;
    endtask

    function automatic int gain();
        if (gain0) return 0;
        for (int g = 7; g >= 1; g--) if (tsel[g]) return g;
        return -1;
    endfunction

    // packet Q - C_x (pd - vrst), where Q is the channel charge and the packet at vthr was measured
    function automatic real delivered(input int g, input real level);
        real channel;
        if (g < 0) return 0.0;
        channel = packet[g] + cx[g] * (vthr - vrst);
        return channel - cx[g] * (level - vrst);
    endfunction

    // reset ends when M5 closes in the slot
    always @(posedge clk) begin
        #(release_delay);
        if (analog_enable && phase_enable)
            for (int i = 0; i < 16; i++)
                if (rst[i]) begin
                    integrate(i);
                    pd[i] = vrst + reset_step + ktc_noise * normal();
                end
    end

    // packets land before lclk rises, then the latch evaluates the selected pixel
    always @(posedge clk) begin
        int selected;
        bit decision;
        #(lclk_delay);
        if (analog_enable && phase_enable)
            for (int i = 0; i < 16; i++)
                if (fb[i] && !rst[i]) begin
                    integrate(i);
                    pd[i] += delivered(gain(), pd[i]) / cpd;
                end
        selected = -1;
        for (int i = 0; i < 16; i++) if (sel == 16'(1) << i) selected = i;
        if (analog_enable && lclk_enable && selected >= 0) begin
            integrate(selected);
            decision = pd[selected] < vthr + latch_offset + latch_noise * normal();
            q <= #(latch_delay) decision;
        end
    end

endmodule
