// serom_bist reset test

`timescale 1ns/1ps

module serom_reset_tb;

    logic        clk;
    logic        bist_start;
    logic [3:0]  dout;
    wire  [5:0]  bist_a;
    wire         bist_sel;
    wire  [15:0] bist_sig;
    wire         bist_pass;
    wire         bist_done;

    serom_bist dut (
        .clk        (clk),
        .bist_start (bist_start),
        .dout       (dout),
        .bist_a     (bist_a),
        .bist_sel   (bist_sel),
        .bist_sig   (bist_sig),
        .bist_pass  (bist_pass),
        .bist_done  (bist_done)
    );

    // Count output bits that are X or Z
    function automatic int unknown_bits();
        logic [24:0] outputs;
        int count;
        outputs = {bist_a, bist_sel, bist_sig, bist_pass, bist_done};
        count = 0;
        for (int index = 0; index < 25; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                count++;
        return count;
    endfunction

    int flops_unknown;

    initial begin
        // Power up with CLK high, so the only falling edge is the clearing one
        // DOUT stays unknown, as it is until the first enabled read.
        clk = 1'b1;
        bist_start = 1'b0;
        dout = 4'bxxxx;
        #1;

        // Confirm that every flop starts unknown
        flops_unknown = $isunknown(dut.address) + $isunknown(dut.misr) + $isunknown(dut.running)
                      + $isunknown(dut.done) + $isunknown(dut.pass);
        $display("flops unknown at power-up: %0d of 5", flops_unknown);
        $display("output bits unknown before the clearing edge: %0d of 25", unknown_bits());
        if (flops_unknown != 5) begin
            $display("reset test not started: a flop of serom_bist is known at power-up");
            $finish;
        end

        // One falling edge with BIST_START low
        #3 clk = 1'b0;
        #1;
        $display("bist_a %b, bist_sel %b, bist_sig %b, bist_pass %b, bist_done %b",
                 bist_a, bist_sel, bist_sig, bist_pass, bist_done);
        $display("reset_unknown = %0d", unknown_bits());
        $finish;
    end

endmodule
