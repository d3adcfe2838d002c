`timescale 1ns / 1ps

module scan_sequencer #(
    parameter int WAKE_SLOTS = 48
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

    typedef enum logic [1:0] {
        OFF,      // power-down, analog blocks off
        ENABLE,   // analog_enable up, clock enables follow
        WAIT,     // all sixteen pixels reset in every slot
        RUN
    } state_t;

    state_t      state;
    logic [1:0]  down_sync;
    logic        down;
    logic [6:0]  wait_count;
    logic [3:0]  column;
    logic [7:0]  sample;
    logic [7:0]  frame_last;
    logic        priming;
    logic        held;
    logic        analog_on;
    logic        lclk_on;
    logic        phase_on;
    logic [2:0]  osr_setting;

    // the decision that the latch is making in this slot
    logic [3:0]  last_column;
    logic        last_valid;
    logic        last_first;
    logic        last_final;
    logic        last_prime;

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

    // next pixel and its sample
    logic [3:0]  start_column;
    logic [3:0]  next_column;
    logic [7:0]  next_sample;
    logic        next_priming;
    logic        round_end;

    assign start_column = hold ? hold_column : 4'd0;
    assign next_column = held ? column : column + 1'b1;
    assign round_end = held || column == 4'd15;
    assign next_sample = !round_end ? sample : sample == frame_last ? 8'd0 : sample + 1'b1;
    assign next_priming = priming && !(round_end && sample == frame_last);

    // sequencing
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            wait_count <= '0;
            column <= '0;
            sample <= '0;
            priming <= 1'b0;
            held <= 1'b0;
            analog_on <= 1'b0;
            lclk_on <= 1'b0;
            sel <= '0;
            fb <= '0;
            rst <= '0;
            last_column <= '0;
            last_valid <= 1'b0;
            last_first <= 1'b0;
            last_final <= 1'b0;
            last_prime <= 1'b0;
            bit_out <= 1'b0;
            bit_column <= '0;
            bit_valid <= 1'b0;
            frame_start <= 1'b0;
        end else begin
            fb <= '0;
            rst <= '0;
            bit_valid <= 1'b0;
            frame_start <= 1'b0;

            // pipelined feedback for the pixel of the previous slot
            if (state == RUN && last_valid && !down) begin
                if (last_final) rst[last_column] <= 1'b1;
                else fb[last_column] <= q;
                if (!last_prime) begin
                    bit_out <= q;
                    bit_column <= last_column;
                    bit_valid <= 1'b1;
                    frame_start <= last_first;
                end
            end

            if (down) begin
                // clocks stop first, analog one slot later
                state <= OFF;
                lclk_on <= 1'b0;
                analog_on <= lclk_on;
                sel <= '0;
                last_valid <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        analog_on <= 1'b1;
                        state <= ENABLE;
                    end
                    ENABLE: begin
                        lclk_on <= 1'b1;
                        wait_count <= '0;
                        state <= WAIT;
                    end
                    WAIT: begin
                        rst <= '1;
                        wait_count <= wait_count + 1'b1;
                        held <= hold;
                        if (wait_count == 7'(WAKE_SLOTS - 1)) begin
                            // one priming round resets each pixel in its own slot
                            state <= RUN;
                            column <= start_column;
                            sel <= 16'b1 << start_column;
                            sample <= frame_last;
                            priming <= 1'b1;
                            last_column <= start_column;
                            last_valid <= 1'b1;
                            last_first <= 1'b0;
                            last_final <= 1'b1;
                            last_prime <= 1'b1;
                        end
                    end
                    RUN: begin
                        if (hold != held) begin
                            // pixels floated in held mode, or the held pixel lost its frame
                            state <= WAIT;
                            wait_count <= 7'(WAKE_SLOTS - 16);
                            sel <= '0;
                            last_valid <= 1'b0;
                        end else begin
                            // the pixel selected for this slot, whose decision is captured at the next edge
                            column <= next_column;
                            sel <= 16'b1 << next_column;
                            sample <= next_sample;
                            priming <= next_priming;
                            last_column <= next_column;
                            last_valid <= 1'b1;
                            last_first <= next_sample == 8'd0;
                            last_final <= next_sample == frame_last;
                            last_prime <= next_priming;
                        end
                    end
                    default: state <= OFF;
                endcase
            end
        end
    end

    // enables: lclk on the rising edge, phases on the falling edge
    assign analog_enable = analog_on;
    assign lclk_enable = lclk_on;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) phase_on <= 1'b0;
        else phase_on <= lclk_on;
    assign phase_enable = phase_on;

endmodule
