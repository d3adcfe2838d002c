`timescale 1ns / 1fs

module model_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        power_down = 1'b0;
    logic [2:0]  gain, osr;
    logic        hold;
    logic [3:0]  hold_column;
    logic [15:0] sel, fb, rst;
    logic        analog_enable, lclk_enable, phase_enable, gain0;
    logic [7:1]  tsel;
    logic        bit_out, bit_valid, frame_start, q;
    logic [3:0]  bit_column;

    scan_sequencer sequencer (.*);

    cunpixrow_model row (
        .clk, .analog_enable, .lclk_enable, .phase_enable, .gain0, .tsel,
        .sel, .fb, .rst, .q
    );

    real period_ns = 20.0;
    real run_us, light, dark;
    int  setting, stream;
    longint slot = 0;
    string path;

    always #(period_ns / 2) clk = ~clk;

    always @(posedge clk) slot <= slot + 1;

    // decision stream, as the row benches write it
    always @(negedge clk)
        if (bit_valid) $fdisplay(stream, "%0d %0d %0d %0d", slot, bit_column, frame_start, bit_out);

    initial begin
        if (!$value$plusargs("stream=%s", path)) $fatal(1, "model_tb: no +stream=FILE");
        if (!$value$plusargs("run_us=%f", run_us)) $fatal(1, "model_tb: no +run_us");
        gain = $value$plusargs("gain=%d", setting) ? 3'(setting) : 3'd0;
        osr = $value$plusargs("osr=%d", setting) ? 3'(setting) : 3'd4;
        hold = $value$plusargs("hold_column=%d", setting) ? 1'b1 : 1'b0;
        hold_column = hold ? 4'(setting) : 4'd0;
        stream = $fopen(path, "w");
        if (stream == 0) $fatal(1, "model_tb: cannot write %s", path);

        #1;
        if ($value$plusargs("dark=%f", dark)) row.set_dark_current(dark);
        for (int i = 0; i < 16; i++)
            if ($value$plusargs($sformatf("light%0d=%%f", i), light)) row.set_photocurrent(i, light);

        #44 rst_n = 1'b1;
        #(1000.0 * run_us);
        $fclose(stream);
        $finish;
    end

endmodule
