// serom self-test

`timescale 1ns/1ps

module serom_bist (
    input  logic        clk,
    input  logic        bist_start,
    input  logic [3:0]  dout,
    output logic [5:0]  bist_a,
    output logic        bist_sel,
    output logic [15:0] bist_sig,
    output logic        bist_pass,
    output logic        bist_done
);

    `include "serom_expected.svh"

    localparam logic [15:0] MISR_SEED = 16'hFFFF;
    localparam logic [15:0] MISR_TAPS = 16'h6801;

    logic [5:0]  address;
    logic [15:0] misr;
    logic        running;
    logic        done;
    logic        pass;
    logic [15:0] misr_shift;
    logic [15:0] misr_next;

    // Shift, fold the taps and add DOUT at bits 0, 4, 8 and 12
    assign misr_shift = {misr[14:0], 1'b0} ^ (misr[15] ? MISR_TAPS : 16'h0000);
    assign misr_next  = misr_shift ^ {3'b000, dout[3], 3'b000, dout[2], 3'b000, dout[1], 3'b000, dout[0]};

    // Step on the falling edge, after the read of the high phase
    always_ff @(negedge clk) begin
        if (!bist_start) begin
            address <= 6'd0;
            misr    <= MISR_SEED;
            running <= 1'b0;
            done    <= 1'b0;
            pass    <= 1'b0;
        end else if (running) begin
            misr    <= misr_next;
            address <= address + 6'd1;
            if (address == 6'd63) begin
                running <= 1'b0;
                done    <= 1'b1;
                pass    <= (misr_next == SEROM_EXPECTED_SIG);
            end
        end else if (!done) begin
            running <= 1'b1;
        end
    end

    // Gate the select with the pin, so mission mode never waits on a flop
    assign bist_sel  = bist_start & running;
    assign bist_a    = address;
    assign bist_sig  = misr;
    assign bist_pass = pass;
    assign bist_done = done;

endmodule
