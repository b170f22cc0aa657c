// serom behavioural macro model

`timescale 1ns/1ps

module serom_macro #(
    // $readmemh content, overridden at run time by +serom_content=FILE
    parameter CONTENT_FILE = "content/serom.hex",

    // Worst extracted access time: slow, 1.08 V, -40 C from
    // `signoff run signoff/serom.toml` on commit d160088
    parameter real ACCESS_NS = 1.934
) (
    input  logic        CLK,
    input  logic [5:0]  A,
    input  logic        EN,
    input  logic        TM_MARGIN,
    input  logic        BIST_START,
    output logic [3:0]  DOUT,
    output logic [15:0] BIST_SIG,
    output logic        BIST_PASS,
    output logic        BIST_DONE
);

    logic [3:0]  memory [0:63];
    logic [5:0]  bist_a;
    logic        bist_sel;
    logic        read_enable;
    logic [5:0]  read_address;
    logic        enable_latched;
    logic [5:0]  address_latched;

    // Load the content
    initial begin
        string content_file;
        if (!$value$plusargs("serom_content=%s", content_file))
            content_file = CONTENT_FILE;
        $readmemh(content_file, memory);
    end

    // Self-test, unchanged
    serom_bist bist (
        .clk        (CLK),
        .bist_start (BIST_START),
        .dout       (DOUT),
        .bist_a     (bist_a),
        .bist_sel   (bist_sel),
        .bist_sig   (BIST_SIG),
        .bist_pass  (BIST_PASS),
        .bist_done  (BIST_DONE)
    );

    // Select the address and enable in front of the latches
    assign read_enable  = EN | bist_sel;
    assign read_address = bist_sel ? bist_a : A;

    // Latch at the rise and read
    // DOUT is unknown from an enabled rise until the access time, because the
    // output latch opens on a precharged sense node. A cycle with the enable low
    // keeps the last word. TM_MARGIN only moves the sense trip point, so it has
    // no effect on the logic values.
    always @(posedge CLK) begin
        enable_latched  <= read_enable;
        address_latched <= read_address;
        if (read_enable === 1'b1) begin
            DOUT <= 4'bxxxx;
            DOUT <= #(ACCESS_NS) memory[read_address];
        end else if (read_enable !== 1'b0) begin
            DOUT <= 4'bxxxx;
        end
    end

endmodule
