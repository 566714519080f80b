// Decimator reset test

`timescale 1ps/1fs

module reset_tb;

    localparam longint PERIOD = 61035;
    localparam longint FRAME = 128000;
    localparam int MAX_REPORTS = 20;

    // din is high at 3 of every 4 clock edges
    // A whole frame then counts 96000, and the first frame after a release loses its first two samples to the
    // synchroniser, which leaves 95998 or 95999 whatever the phase.
    localparam int FULL_WORD = 48000;
    localparam int FIRST_WORD = 47999;
    localparam longint DIN_DELAY = 15000;

    // Times within a clock period for reset and din changes
    localparam longint ASSERT_DELAY = 25000;
    localparam longint RELEASE_DELAY = 20000;
    localparam longint MODE_DELAY = 30000;

    typedef enum {PATTERN, UNKNOWN, FLOATING} din_mode_t;

    logic        clk;
    logic        rst_n;
    logic        din;
    logic        pattern;
    logic [15:0] word;
    logic        word_valid;
    din_mode_t   mode;

    decimator dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .din        (din),
        .word       (word),
        .word_valid (word_valid)
    );

    longint      clock;
    longint      first_clock;
    longint      due_clocks[$];
    int          due_words[$];
    bit          watching;
    bit          cleared;
    int          unknowns;
    int          failures;
    int          words;

    task automatic fail(string message);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("reset_tb: clock %0d: %s", clock, message);
    endtask

    task automatic wait_until(longint clock_edge, longint delay);
        #(real'(clock_edge * PERIOD + delay) - $realtime);
    endtask

    // Assert the reset, check that it clears the outputs at once, and drop expected words
    task automatic assert_reset();
        rst_n = 1'b0;
        watching = 1'b1;
        cleared = 1'b1;
        first_clock = -1;
        due_clocks.delete();
        due_words.delete();
        #1;
        if ($isunknown(word) || $isunknown(word_valid))
            unknowns++;
        if (word !== 16'd0 || word_valid !== 1'b0)
            fail($sformatf("word %h and word_valid %b 1 ps after reset", word, word_valid));
        $display("reset_tb: reset asserted at clock %0d", clock);
    endtask

    // Release the reset and expect words from the first clock edge that the logic sees
    task automatic release_reset(int count);
        rst_n = 1'b1;
        first_clock = longint'($realtime) / PERIOD + 3;
        for (int index = 0; index < count; index++) begin
            due_clocks.push_back(first_clock + (index + 1) * FRAME - 1);
            due_words.push_back(index == 0 ? FIRST_WORD : FULL_WORD);
        end
        $display("reset_tb: reset released at clock %0d, logic starts at clock %0d", clock, first_clock);
    endtask

    assign din = (mode == PATTERN) ? pattern : (mode == UNKNOWN) ? 1'bx : 1'bz;

    // Raise the clock at every multiple of PERIOD
    initial begin
        clk = 1'b0;
        #(PERIOD);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    always @(posedge clk)
        clock++;

    // Set the pattern a quarter period after each clock edge for the next one
    initial begin
        pattern = 1'b0;
        #(DIN_DELAY);
        forever begin
            pattern = ((clock + 1) % 4) != 0;
            #(PERIOD);
        end
    end

    // Check the outputs in the middle of every clock period
    always @(negedge clk) begin
        if (watching) begin
            if ($isunknown(word) || $isunknown(word_valid))
                unknowns++;
            if (due_clocks.size() > 0 && clock == due_clocks[0]) begin
                if (word_valid !== 1'b1 || word !== due_words[0])
                    fail($sformatf("word_valid %b and word %0d, expected a pulse with word %0d", word_valid, word,
                                   due_words[0]));
                else
                    $display("reset_tb: word %0d at clock %0d", word, clock);
                words++;
                cleared = 1'b0;
                void'(due_clocks.pop_front());
                void'(due_words.pop_front());
            end else begin
                if (word_valid === 1'b1 && (first_clock < 0 || clock < first_clock + FRAME - 1
                        || (clock - first_clock + 1) % FRAME != 0))
                    fail("word_valid away from a frame end");
                if (cleared && word !== 16'd0 && !$isunknown(word))
                    fail($sformatf("word %0d before the first frame after reset", word));
            end
        end
    end

    // Run the reset sequence
    initial begin
        longint middle;
        rst_n = 1'b1;
        mode = UNKNOWN;
        watching = 1'b0;
        cleared = 1'b0;
        first_clock = -1;

        // Start with unknown flip-flops, assert the reset, then float din
        // din stays unknown or floating up to the last clock edge at which the logic is held after the release,
        // so a synchroniser flip-flop that samples din during reset shows up as unknown words.
        wait_until(2, ASSERT_DELAY);
        assert_reset();
        wait_until(5, MODE_DELAY);
        mode = FLOATING;
        wait_until(12, RELEASE_DELAY);
        release_reset(1);
        wait_until(first_clock - 1, MODE_DELAY);
        mode = PATTERN;

        // Reset for 5 clocks in the middle of the second frame, with din unknown
        middle = clock + FRAME + FRAME / 2;
        wait_until(middle, ASSERT_DELAY);
        assert_reset();
        mode = UNKNOWN;
        wait_until(middle + 5, RELEASE_DELAY);
        release_reset(2);
        wait_until(first_clock - 1, MODE_DELAY);
        mode = PATTERN;

        // Pulse the reset for 10 ns between clock edges in the middle of the third frame
        middle = clock + 2 * FRAME + FRAME / 2;
        wait_until(middle, ASSERT_DELAY);
        assert_reset();
        wait_until(middle, ASSERT_DELAY + 10000);
        release_reset(1);

        // Wait for the last word
        wait_until(due_clocks[due_clocks.size() - 1] + 2, 0);
        if (words != 4)
            fail($sformatf("%0d words checked, expected 4", words));
        $display("reset_tb: result unknowns %0d failures %0d", unknowns, failures);
        $finish;
    end

endmodule
