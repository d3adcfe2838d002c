`timescale 1ns / 1ps

module scan_sequencer #(
    parameter int WAKE_SLOTS = 48,
    parameter int RESET_SLOTS = 5
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        power_down,
    input  logic        q,
    input  logic [2:0]  gain,
    input  logic [2:0]  osr,
    input  logic        hold,
    input  logic [3:0]  hold_column,
    output logic [15:0] sel,
    output logic [15:0] fb,
    output logic [15:0] rst,
    output logic        analog_enable,
    output logic        lclk_enable,
    output logic        phase_enable,
    output logic        gain0,
    output logic [7:1]  tsel,
    output logic        bit_out,
    output logic [3:0]  bit_column,
    output logic        bit_valid,
    output logic        frame_start
);

    // a scan pixel must leave reset before the scan comes back to it
    if (RESET_SLOTS < 1 || RESET_SLOTS > 15) begin : reset_slots_check
        $error("RESET_SLOTS must lie between 1 and 15");
    end
    if (WAKE_SLOTS < 1) begin : wake_slots_check
        $error("WAKE_SLOTS must be at least 1");
    end

    localparam int WAIT_BITS = $clog2(WAKE_SLOTS + 1);
    localparam int RESET_BITS = $clog2(RESET_SLOTS + 1);

    typedef enum logic [2:0] {
        OFF,      // power-down, analog blocks off
        ANALOG,   // analog_enable up
        PHASE,    // phase_enable rises at the falling edge of this slot
        WAIT,     // every pixel selected and in reset, latch held in precharge
        RUN
    } state_t;

    // what the capture edge does with the decision of this slot
    typedef enum logic [1:0] {
        NONE,
        DISCARD,  // priming slot or a held pixel's reset slot
        SAMPLE,   // reported, and a packet on a one
        FINAL     // reported, and the pixel's reset starts instead of a packet
    } decision_t;

    state_t                state;
    logic [1:0]            down_sync;
    logic                  down;
    logic [WAIT_BITS-1:0]  wait_count;
    logic [3:0]            column;
    logic [7:0]            sample;
    logic [7:0]            frame_last;
    decision_t             decision;
    logic                  priming;
    logic                  held;
    logic [15:0]           reset_hold;
    logic [RESET_BITS-1:0] reset_left [16];
    logic                  analog_on;
    logic                  phase_on;
    logic                  lclk_on;
    logic                  phase_retimed;
    logic [2:0]            osr_setting;

    // settings
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) osr_setting <= 3'd4;
        else if (osr <= 3'd4) osr_setting <= osr;

    assign frame_last = 8'((16 << osr_setting) - 1);
    assign gain0 = gain == 3'd0;
    always_comb
        for (int g = 1; g <= 7; g++) tsel[g] = gain == 3'(g);

    // power-down request
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) down_sync <= 2'b11;
        else down_sync <= {down_sync[0], power_down};
    assign down = down_sync[1];

    // reset windows after this slot
    logic [RESET_BITS-1:0] reset_next [16];
    logic [15:0]           reset_hold_next;
    logic [15:0]           rst_next;

    always_comb begin
        for (int i = 0; i < 16; i++) begin
            if (decision == FINAL && column == 4'(i)) reset_next[i] = RESET_BITS'(RESET_SLOTS);
            else if (reset_left[i] != '0) reset_next[i] = reset_left[i] - 1'b1;
            else reset_next[i] = '0;
        end

        // the priming round releases each pixel after its own slot; in held mode only the held
        // pixel is released, and the others stay in reset so that none floats towards -0.4 V
        if (!priming) reset_hold_next = reset_hold;
        else if (held) reset_hold_next = ~(16'b1 << column);
        else reset_hold_next = reset_hold & ~(16'b1 << column);

        for (int i = 0; i < 16; i++) rst_next[i] = reset_next[i] != '0 || reset_hold_next[i];
    end

    // pixel, sample and decision of the next slot
    logic       round_end;
    logic [3:0] next_column;
    logic [7:0] next_sample;
    logic       next_priming;
    decision_t  next_decision;

    assign round_end = held || column == 4'd15;
    assign next_column = held ? column : column + 1'b1;
    assign next_priming = priming && !round_end;

    always_comb begin
        if (!held) begin
            if (round_end && !priming) next_sample = sample >= frame_last ? 8'd0 : sample + 1'b1;
            else next_sample = sample;
            if (next_priming) next_decision = DISCARD;
            else if (next_sample >= frame_last) next_decision = FINAL;
            else next_decision = SAMPLE;
        end else if (rst_next[column]) begin
            next_sample = sample;
            next_decision = DISCARD;
        end else begin
            next_sample = decision == SAMPLE ? sample + 1'b1 : 8'd0;
            if (next_sample >= frame_last) next_decision = FINAL;
            else next_decision = SAMPLE;
        end
    end

    // sequencing
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            wait_count <= '0;
            column <= '0;
            sample <= '0;
            decision <= NONE;
            priming <= 1'b0;
            held <= 1'b0;
            reset_hold <= '0;
            for (int i = 0; i < 16; i++) reset_left[i] <= '0;
            analog_on <= 1'b0;
            phase_on <= 1'b0;
            lclk_on <= 1'b0;
            sel <= '0;
            fb <= '0;
            rst <= '0;
            bit_out <= 1'b0;
            bit_column <= '0;
            bit_valid <= 1'b0;
            frame_start <= 1'b0;
        end else begin
            fb <= '0;
            bit_valid <= 1'b0;
            frame_start <= 1'b0;

            if (down) begin
                // lclk stops here, the phases at the falling edge, analog one slot later
                state <= OFF;
                lclk_on <= 1'b0;
                phase_on <= 1'b0;
                analog_on <= phase_on;
                sel <= '0;
                rst <= '0;
                decision <= NONE;
                priming <= 1'b0;
                reset_hold <= '0;
                for (int i = 0; i < 16; i++) reset_left[i] <= '0;
            end else begin
                case (state)
                    OFF: begin
                        analog_on <= 1'b1;
                        state <= ANALOG;
                    end
                    ANALOG: begin
                        phase_on <= 1'b1;
                        state <= PHASE;
                    end
                    PHASE: begin
                        sel <= '1;
                        rst <= '1;
                        reset_hold <= '1;
                        wait_count <= '0;
                        state <= WAIT;
                    end
                    WAIT: begin
                        wait_count <= wait_count + 1'b1;
                        held <= hold;
                        if (wait_count == WAIT_BITS'(WAKE_SLOTS - 1)) begin
                            state <= RUN;
                            lclk_on <= 1'b1;
                            column <= hold ? hold_column : 4'd0;
                            sel <= 16'b1 << (hold ? hold_column : 4'd0);
                            sample <= '0;
                            priming <= 1'b1;
                            decision <= DISCARD;
                        end
                    end
                    RUN: begin
                        if (hold != held) begin
                            // pixels floated in held mode, or the held pixel lost its frame
                            state <= WAIT;
                            wait_count <= '0;
                            lclk_on <= 1'b0;
                            sel <= '1;
                            rst <= '1;
                            reset_hold <= '1;
                            for (int i = 0; i < 16; i++) reset_left[i] <= '0;
                            decision <= NONE;
                            priming <= 1'b0;
                        end else begin
                            // decision of the slot that ends here
                            if (decision == SAMPLE || decision == FINAL) begin
                                bit_out <= q;
                                bit_column <= column;
                                bit_valid <= 1'b1;
                                frame_start <= sample == 8'd0;
                            end
                            if (decision == SAMPLE) fb[column] <= q;

                            for (int i = 0; i < 16; i++) reset_left[i] <= reset_next[i];
                            reset_hold <= reset_hold_next;
                            rst <= rst_next;

                            column <= next_column;
                            sel <= 16'b1 << next_column;
                            sample <= next_sample;
                            priming <= next_priming;
                            decision <= next_decision;
                        end
                    end
                    default: state <= OFF;
                endcase
            end
        end
    end

    // lclk's enable changes on the rising edge, the phases' on the falling edge
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) phase_retimed <= 1'b0;
        else phase_retimed <= phase_on;

    assign analog_enable = analog_on;
    assign lclk_enable = lclk_on;
    assign phase_enable = phase_retimed;

endmodule
