`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 20.0;

    logic        clk;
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

    // clock, which a case can stop
    bit running = 1;
    initial begin
        clk = 1'b0;
        forever begin
            #(PERIOD / 2);
            if (running) clk = ~clk;
        end
    end

    // the latch holds nothing known until lclk has evaluated
    always @(posedge clk) begin
        #9.5;
        if (lclk_enable === 1'b1 && rst_n === 1'b1) q = 1'($urandom & 1);
        else q = 1'bx;
    end

    // every output from the first reset on
    bit armed = 0;
    int unknowns = 0;
    int samples = 0;
    string phase = "start";

    wire [63:0] outputs = {sel, fb, rst, analog_enable, lclk_enable, phase_enable, gain0, tsel,
                           bit_out, bit_column, bit_valid, frame_start};

    task automatic look();
        #0.001;
        if (!armed) return;
        samples++;
        if ((^outputs) === 1'bx) begin
            unknowns++;
            if (unknowns <= 30)
                $display("UNKNOWN at %.3f ns (%s): sel %h fb %h rst %h enables %b%b%b gain0 %b tsel %b bit %b %h %b %b",
                         $realtime, phase, sel, fb, rst, analog_enable, phase_enable, lclk_enable, gain0, tsel,
                         bit_out, bit_column, bit_valid, frame_start);
        end
    endtask

    always @(outputs) look();
    always @(clk) look();
    always @(rst_n) look();

    // inputs at reset
    task automatic unknown_inputs();
        power_down = 1'bx;
        hold = 1'bx;
        hold_column = 4'bx;
        osr = 3'bx;
    endtask

    task automatic scramble_inputs(real length);
        realtime stop;
        stop = $realtime + length;
        while ($realtime < stop) begin
            #3.1;
            power_down = 1'($urandom & 1);
            hold = 1'($urandom & 1);
            hold_column = 4'($urandom);
            osr = 3'($urandom);
            gain = 3'($urandom);
        end
    endtask

    task automatic settle(bit down, bit held, int column, int setting_osr, int setting_gain);
        power_down = down;
        hold = held;
        hold_column = 4'(column);
        osr = 3'(setting_osr);
        gain = 3'(setting_gain);
    endtask

    task automatic slots(int n);
        repeat (n) @(posedge clk);
    endtask

    task automatic wait_run();
        int guard;
        guard = 0;
        while (lclk_enable !== 1'b1 && guard < 400) begin
            @(posedge clk);
            guard++;
        end
        if (lclk_enable !== 1'b1) begin
            unknowns++;
            $display("UNKNOWN at %.3f ns (%s): lclk_enable never rose", $realtime, phase);
        end
    endtask

    initial begin
        gain = 3'd0;
        unknown_inputs();

        // reset from power-up, clock running
        phase = "power-up";
        #0.5 rst_n = 1'b0;
        armed = 1;
        #46.8 rst_n = 1'b1;
        settle(0, 0, 0, 0, 3);
        wait_run();
        slots(120);

        // in scan, inputs unknown through reset
        phase = "scan";
        @(posedge clk) #6.1 rst_n = 1'b0;
        unknown_inputs();
        fork
            begin
                repeat (10) begin
                    #3.0 gain = 3'($urandom);
                end
            end
        join
        #20.0 settle(0, 1, 7, 1, 5);
        rst_n = 1'b1;
        wait_run();
        slots(120);

        // in held mode, inputs changing through reset, then held in power-down
        phase = "held";
        @(negedge clk) #2.2 rst_n = 1'b0;
        scramble_inputs(75.0);
        settle(1, 0, 0, 6, 1);
        #1.3 rst_n = 1'b1;
        slots(10);
        #7.7 power_down = 1'b0;
        wait_run();
        slots(80);

        // in the wake-up wait, clock stopped through reset
        phase = "wait";
        @(posedge clk) #4.0 power_down = 1'b1;
        slots(8);
        #5.0 power_down = 1'b0;
        slots(20);
        #3.0 running = 0;
        rst_n = 1'b0;
        unknown_inputs();
        #40.0 rst_n = 1'b1;
        settle(0, 0, 0, 4, 7);
        #13.0 running = 1;
        wait_run();
        slots(60);

        // at power-down entry
        phase = "power-down entry";
        @(posedge clk) #8.0 power_down = 1'b1;
        @(posedge clk) #1.0 rst_n = 1'b0;
        unknown_inputs();
        #30.0 settle(1, 0, 0, 2, 2);
        rst_n = 1'b1;
        slots(6);
        power_down = 1'b0;
        wait_run();
        slots(40);

        // a short pulse in scan, released on a clock edge
        phase = "short pulse";
        @(posedge clk) #11.0 rst_n = 1'b0;
        #1.0 rst_n = 1'b1;
        wait_run();
        @(posedge clk) #7.0 rst_n = 1'b0;
        unknown_inputs();
        @(posedge clk) settle(0, 0, 0, 0, 4);
        rst_n = 1'b1;
        wait_run();
        slots(40);

        // power_down toggling freely after reset
        phase = "power_down changing";
        for (int i = 0; i < 60; i++) begin
            #(1.0 + ($urandom % 400) / 7.0) power_down = ~power_down;
        end
        power_down = 1'b0;
        wait_run();
        slots(40);

        $display("%0d samples taken after reset", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
