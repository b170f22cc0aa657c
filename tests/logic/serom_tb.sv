// serom macro model testbench

`timescale 1ns/1ps

module serom_tb;

    localparam real HALF_PERIOD_NS = 4.0;
    localparam int  RUN_EDGES = 65;
    localparam int  EDGE_LIMIT = 80;
    localparam logic [5:0] PARKED_ADDRESS = 6'h2A;

    logic        clk = 1'b0;
    logic [5:0]  address = PARKED_ADDRESS;
    logic        enable = 1'b0;
    logic        margin = 1'b0;
    logic        bist_start = 1'b0;
    wire  [3:0]  dout;
    wire  [15:0] bist_sig;
    wire         bist_pass;
    wire         bist_done;

    logic [3:0]  content [0:63];
    string       content_file;
    int          dead_row;
    int          failures = 0;
    int          checks = 0;
    int          case_failures;
    int          case_checks;

    serom_macro dut (
        .CLK        (clk),
        .A          (address),
        .EN         (enable),
        .TM_MARGIN  (margin),
        .BIST_START (bist_start),
        .DOUT       (dout),
        .BIST_SIG   (bist_sig),
        .BIST_PASS  (bist_pass),
        .BIST_DONE  (bist_done)
    );

    // 125 MHz clock
    always #(HALF_PERIOD_NS) clk = ~clk;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, message);
        end
    endtask

    // Start a case and report the last one
    task automatic begin_case(input string name);
        case_failures = failures;
        case_checks = checks;
        $display("case %s", name);
    endtask

    task automatic end_case();
        $display("  %0d checks, %0d failed", checks - case_checks, failures - case_failures);
    endtask

    // Reference MISR over what the model holds now
    function automatic logic [15:0] reference_signature();
        logic [15:0] state;
        logic [3:0]  word;
        state = 16'hFFFF;
        for (int word_address = 0; word_address < 64; word_address++) begin
            word = dut.memory[word_address];
            state = {state[14:0], 1'b0} ^ (state[15] ? 16'h6801 : 16'h0000)
                  ^ {3'b000, word[3], 3'b000, word[2], 3'b000, word[1], 3'b000, word[0]};
        end
        return state;
    endfunction

    // Watch every rise of a self-test run
    // While BIST_SEL is high the effective enable must be 1 and the address must
    // step 0 to 63, whatever EN and A do.
    bit          watch_select = 1'b0;
    int          expected_address = 0;
    int          select_rises = 0;
    int          select_checks = 0;
    int          select_failures = 0;

    always @(posedge clk) begin
        if (watch_select) begin
            if (dut.bist_sel === 1'b1) begin
                select_rises++;
                select_checks += 2;
                if (dut.read_enable !== 1'b1) begin
                    select_failures++;
                    $display("FAIL at %0.3f ns: effective enable is %b while BIST_SEL is 1",
                             $realtime, dut.read_enable);
                end
                if (dut.read_address !== expected_address[5:0] || expected_address > 63) begin
                    select_failures++;
                    $display("FAIL at %0.3f ns: self-test reads address %0d, expected %0d",
                             $realtime, dut.read_address, expected_address);
                end
                expected_address++;
            end else begin
                select_checks++;
                if (dut.bist_sel !== 1'b0) begin
                    select_failures++;
                    $display("FAIL at %0.3f ns: BIST_SEL is %b", $realtime, dut.bist_sel);
                end
                expected_address = 0;
            end
        end
    end

    // Raise BIST_START in the high phase and count falling edges to BIST_DONE
    task automatic run_self_test(output int edges);
        @(posedge clk);
        #1;
        bist_start = 1'b1;
        edges = 0;
        while (bist_done !== 1'b1 && edges < EDGE_LIMIT) begin
            @(negedge clk);
            #0.1;
            edges++;
            if (edges == RUN_EDGES - 1)
                check(bist_done === 1'b0, "BIST_DONE high before 65 falling edges");
        end
    endtask

    // Drop BIST_START in the high phase and wait for the clearing edge
    task automatic clear_self_test();
        @(posedge clk);
        #1;
        bist_start = 1'b0;
        @(negedge clk);
        #0.1;
    endtask

    // Read one word through the A pins
    task automatic read_word(input logic [5:0] word_address, input logic margin_mode);
        @(negedge clk);
        #1;
        address = word_address;
        enable = 1'b1;
        margin = margin_mode;
        @(posedge clk);
        #(dut.ACCESS_NS + 0.01);
        check(dout === content[word_address],
              $sformatf("word %0d reads %h at the access time, content holds %h",
                        word_address, dout, content[word_address]));
        @(negedge clk);
        #0.1;
        check(dout === content[word_address],
              $sformatf("word %0d reads %h at the falling edge, content holds %h",
                        word_address, dout, content[word_address]));
        #(HALF_PERIOD_NS - 0.3);
        check(dout === content[word_address],
              $sformatf("word %0d reads %h 0.2 ns before the next rise, content holds %h",
                        word_address, dout, content[word_address]));
    endtask

    int          edges;
    logic [15:0] healthy_signature;
    logic [15:0] expected_signature;
    logic [3:0]  saved_word;
    logic [3:0]  last_word;
    bit          content_ok;

    // Run a self-test and check that it passes with the expected signature
    task automatic check_passing_run();
        int run_edges;
        int rises_before;
        rises_before = select_rises;
        run_self_test(run_edges);
        check(run_edges == RUN_EDGES, $sformatf("BIST_DONE after %0d falling edges", run_edges));
        check(bist_pass === 1'b1, "BIST_PASS low");
        check(bist_sig === expected_signature,
              $sformatf("BIST_SIG %h, SEROM_EXPECTED_SIG %h", bist_sig, expected_signature));
        check(select_rises - rises_before == 64,
              $sformatf("%0d reads with BIST_SEL high", select_rises - rises_before));
    endtask

    initial begin
        // Read the content the model was given
        if (!$value$plusargs("serom_content=%s", content_file))
            content_file = "content/serom.hex";
        if (!$value$plusargs("dead_row=%d", dead_row))
            dead_row = -1;
        $display("content %s", content_file);
        $readmemh(content_file, content);
        expected_signature = dut.bist.SEROM_EXPECTED_SIG;

        begin_case("content file against the model and the generated include");
        content_ok = 1'b1;
        for (int word_address = 0; word_address < 64; word_address++) begin
            if ($isunknown(content[word_address]) || content[word_address] !== dut.memory[word_address]
                || content[word_address] !== dut.bist.SEROM_CONTENT_BITS[4 * word_address +: 4])
                content_ok = 1'b0;
        end
        check(content_ok, "the content file, the model memory and SEROM_CONTENT_BITS differ or are incomplete");
        check(reference_signature() === expected_signature,
              $sformatf("reference MISR %h against SEROM_EXPECTED_SIG %h", reference_signature(), expected_signature));
        end_case();

        // Hold BIST_START low for the clearing edges
        begin_case("power-up");
        repeat (2) @(negedge clk);
        #0.1;
        check(dout === 4'bxxxx, $sformatf("DOUT is %b before the first enabled read", dout));
        check(dut.bist_sel === 1'b0 && bist_done === 1'b0 && bist_pass === 1'b0 && bist_sig === 16'hFFFF,
              "self-test outputs not cleared by the falling edges with BIST_START low");
        end_case();

        begin_case("mission read of 64 words through A with EN high, TM_MARGIN low");
        for (int word_address = 0; word_address < 64; word_address++)
            read_word(word_address[5:0], 1'b0);
        end_case();

        begin_case("mission read of 64 words through A with EN high, TM_MARGIN high");
        for (int word_address = 63; word_address >= 0; word_address--)
            read_word(word_address[5:0], 1'b1);
        end_case();

        // Idle cycles keep the last word
        begin_case("idle cycles with EN low");
        last_word = content[0];
        @(negedge clk);
        #1;
        enable = 1'b0;
        margin = 1'b0;
        address = PARKED_ADDRESS;
        repeat (3) begin
            @(negedge clk);
            #0.1;
            check(dout === last_word, $sformatf("DOUT %h changed in an idle cycle, last word %h", dout, last_word));
        end
        end_case();

        // Self-test runs keep EN low and A parked
        watch_select = 1'b1;

        begin_case("healthy self-test");
        check_passing_run();
        healthy_signature = bist_sig;
        end_case();

        begin_case("results held while BIST_START is high, cleared when it falls");
        repeat (5) begin
            @(negedge clk);
            #0.1;
            check(bist_done === 1'b1 && bist_pass === 1'b1 && bist_sig === healthy_signature,
                  "BIST_DONE, BIST_PASS or BIST_SIG changed after the run");
            check(dut.bist_sel === 1'b0, "BIST_SEL high after the run");
        end
        @(posedge clk);
        #1;
        bist_start = 1'b0;
        #0.1;
        check(dut.bist_sel === 1'b0, "BIST_SEL high with BIST_START low");
        @(negedge clk);
        #0.1;
        check(bist_done === 1'b0, "BIST_DONE still high after the clearing edge");
        check(bist_pass === 1'b0, "BIST_PASS still high after the clearing edge");
        check(bist_sig === 16'hFFFF, $sformatf("BIST_SIG %h after the clearing edge", bist_sig));
        end_case();

        // Drop BIST_START in mid-run for one falling edge
        begin_case("self-test dropped in mid-run and started again");
        @(posedge clk);
        #1;
        bist_start = 1'b1;
        repeat (21) @(negedge clk);
        #0.1;
        check(dut.bist_a === 6'd20 && bist_done === 1'b0, $sformatf("counter at %0d in mid-run", dut.bist_a));
        clear_self_test();
        check(dut.bist_a === 6'd0, $sformatf("counter at %0d after the clearing edge", dut.bist_a));
        check(bist_sig === 16'hFFFF, $sformatf("BIST_SIG %h after the clearing edge", bist_sig));
        check(bist_done === 1'b0 && bist_pass === 1'b0, "BIST_DONE or BIST_PASS high after the clearing edge");
        check_passing_run();
        clear_self_test();
        end_case();

        // Invert each stored bit in turn
        begin_case("every stored bit inverted, one at a time");
        for (int word_address = 0; word_address < 64; word_address++) begin
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                saved_word = dut.memory[word_address];
                dut.memory[word_address][bit_index] = ~saved_word[bit_index];
                run_self_test(edges);
                check(edges == RUN_EDGES, $sformatf("word %0d bit %0d: BIST_DONE after %0d falling edges",
                                                    word_address, bit_index, edges));
                check(bist_pass === 1'b0, $sformatf("word %0d bit %0d inverted: BIST_PASS high",
                                                    word_address, bit_index));
                check(bist_sig === reference_signature(),
                      $sformatf("word %0d bit %0d inverted: BIST_SIG %h, reference %h",
                                word_address, bit_index, bist_sig, reference_signature()));
                dut.memory[word_address] = saved_word;
                clear_self_test();
            end
            if (word_address % 16 == 15)
                $display("  words up to %0d done, %0d failed so far", word_address, failures - case_failures);
        end
        end_case();

        // Dead wordline on a row of 5, A, 5, A
        if (dead_row >= 0) begin
            begin_case($sformatf("dead wordline on row %0d", dead_row));
            check(content[4 * dead_row] === 4'h5 && content[4 * dead_row + 1] === 4'hA
                  && content[4 * dead_row + 2] === 4'h5 && content[4 * dead_row + 3] === 4'hA,
                  $sformatf("row %0d does not hold 5, A, 5, A", dead_row));
            for (int word = 0; word < 4; word++)
                dut.memory[4 * dead_row + word] = 4'h0;
            run_self_test(edges);
            check(edges == RUN_EDGES, $sformatf("BIST_DONE after %0d falling edges", edges));
            check(bist_pass === 1'b0, "BIST_PASS high with the wordline dead");
            check(bist_sig === reference_signature(),
                  $sformatf("BIST_SIG %h, reference %h", bist_sig, reference_signature()));
            check(bist_sig !== healthy_signature,
                  $sformatf("BIST_SIG %h equals the healthy signature", bist_sig));
            for (int word = 0; word < 4; word++)
                dut.memory[4 * dead_row + word] = content[4 * dead_row + word];
            clear_self_test();
            end_case();
        end

        watch_select = 1'b0;
        $display("case effective enable and address at every rise of the runs");
        $display("  %0d rises with BIST_SEL high, %0d checks, %0d failed", select_rises, select_checks, select_failures);
        checks += select_checks;
        failures += select_failures;

        $display("%0d checks in all", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
