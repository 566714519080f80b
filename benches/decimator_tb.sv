// Decimator testbench

`timescale 1ps/1fs

module decimator_tb;

    localparam longint PERIOD = 61035;
    localparam int CASES = 6;

    // Directed pulse placement, in clocks and picoseconds
    localparam longint CASE_OFFSET = 1000;
    localparam longint MID_PERIOD = 30000;

    localparam int MAX_REPORTS = 20;

    logic        clk;
    logic        rst_n;
    logic        din;
    logic [15:0] word;
    logic        word_valid;

    decimator dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .din        (din),
        .word       (word),
        .word_valid (word_valid)
    );

    string       edges_path;
    string       words_path;
    longint      release_ps;
    longint      first_edge;
    longint      frame;
    longint      edges[$];
    int          expected[$];
    string       lines[$];
    int          line_numbers[$];
    int          record_words;
    longint      directed_frame;
    longint      quiet_clock;
    longint      case_rise[CASES];
    longint      case_fall[CASES];
    int          case_low[CASES];
    int          case_high[CASES];
    int          slot;
    int          failures;
    int          compared;
    bit          ready;

    function automatic string trim(string text);
        int last;
        last = text.len() - 1;
        while (last >= 0 && (text[last] == "\n" || text[last] == "\r" || text[last] == " " || text[last] == "\t"))
            last--;
        if (last < 0)
            return "";
        return text.substr(0, last);
    endfunction

    // Return a decimal number, or -1 for anything else
    function automatic longint parse_digits(string text);
        longint value;
        value = 0;
        if (text.len() == 0 || text.len() > 15)
            return -1;
        for (int index = 0; index < text.len(); index++) begin
            if (text[index] < "0" || text[index] > "9")
                return -1;
            value = value * 10 + longint'(text[index] - "0");
        end
        return value;
    endfunction

    task automatic stop_with_error(string message);
        $display("decimator_tb: error: %s", message);
        $fatal(1);
    endtask

    // Read a file's lines that hold text, with their line numbers
    task automatic read_lines(string path, string what);
        int    handle;
        string line;
        string text;
        int    number;
        lines.delete();
        line_numbers.delete();
        handle = $fopen(path, "r");
        if (handle == 0)
            stop_with_error({"cannot open ", what, " file ", path});
        number = 0;
        while ($fgets(line, handle) > 0) begin
            number++;
            text = trim(line);
            if (text.len() != 0) begin
                lines.push_back(text);
                line_numbers.push_back(number);
            end
        end
        $fclose(handle);
    endtask

    // Read the edge file, whole picoseconds of times that end in .5
    task automatic read_edges(string path);
        string  text;
        longint whole;
        read_lines(path, "edge");
        for (int index = 0; index < lines.size(); index++) begin
            text = lines[index];
            whole = -1;
            if (text.len() >= 3 && text.substr(text.len() - 2, text.len() - 1) == ".5")
                whole = parse_digits(text.substr(0, text.len() - 3));
            if (whole < 0)
                stop_with_error($sformatf("%s line %0d: '%s' is not a picosecond time ending in .5", path,
                                          line_numbers[index], text));
            if (edges.size() > 0 && whole <= edges[edges.size() - 1])
                stop_with_error($sformatf("%s line %0d: edge times do not increase", path, line_numbers[index]));
            edges.push_back(whole);
        end
    endtask

    // Read the expected words, one decimal word a line
    task automatic read_words(string path);
        longint value;
        read_lines(path, "words");
        for (int index = 0; index < lines.size(); index++) begin
            value = parse_digits(lines[index]);
            if (value < 0 || value > 65535)
                stop_with_error($sformatf("%s line %0d: '%s' is not a 16-bit word", path, line_numbers[index],
                                          lines[index]));
            expected.push_back(int'(value));
        end
    endtask

    // Plan the directed cases after the record
    // Frame k counts the din samples of clocks first_edge + k * frame - 2 to first_edge + (k + 1) * frame - 3.
    // din is held low from the clock period after both the last edge and the record's last sample.
    // A din edge exactly at a clock edge is sampled as either level, depending on event order, so both
    // counts are accepted there. The model never places an edge on the clock grid.
    // The pulse lengths make the two possible counts differ in the halved word.
    task automatic plan_cases();
        longint start;
        longint rise;
        longint fall;
        quiet_clock = first_edge + record_words * frame - 2;
        if (edges.size() > 0 && edges[edges.size() - 1] / PERIOD + 1 > quiet_clock)
            quiet_clock = edges[edges.size() - 1] / PERIOD + 1;
        directed_frame = record_words + 1;
        while (first_edge + directed_frame * frame - 2 < quiet_clock + 2)
            directed_frame++;
        for (int index = 0; index < CASES; index++) begin
            start = first_edge + (directed_frame + index) * frame - 2;
            rise = start + CASE_OFFSET;

            // Raise din 1 ps before, at and 1 ps after a clock edge, and drop it mid-period 1001 clocks later
            if (index < 3) begin
                fall = rise + 1001;
                case_rise[index] = rise * PERIOD + index - 1;
                case_fall[index] = fall * PERIOD + MID_PERIOD;
                case_low[index] = (index == 0) ? 501 : 500;
                case_high[index] = (index == 2) ? 500 : 501;
            end

            // Raise din mid-period, and drop it 1 ps before, at and 1 ps after a clock edge 1000 clocks later
            else begin
                fall = rise + 1000;
                case_rise[index] = rise * PERIOD + MID_PERIOD;
                case_fall[index] = fall * PERIOD + index - 4;
                case_low[index] = (index == 5) ? 500 : 499;
                case_high[index] = (index == 3) ? 499 : 500;
            end
        end
    endtask

    // Read the files, plan the directed cases and release the reset
    initial begin
        rst_n = 1'b0;
        din = 1'b0;
        ready = 1'b0;
        if (!$value$plusargs("edges=%s", edges_path) || !$value$plusargs("words=%s", words_path)
                || !$value$plusargs("release=%d", release_ps) || !$value$plusargs("first_edge=%d", first_edge)
                || !$value$plusargs("frame=%d", frame))
            stop_with_error("needs +edges, +words, +release, +first_edge and +frame");
        if (release_ps <= 0 || release_ps % PERIOD == 0)
            stop_with_error("reset release must lie after time zero and off the clock edges");
        if (first_edge != release_ps / PERIOD + 3)
            stop_with_error("first_edge does not follow from the reset release");

        read_edges(edges_path);
        read_words(words_path);
        record_words = expected.size();
        if (record_words == 0)
            stop_with_error("no expected words");
        plan_cases();
        $display("decimator_tb: %0d edges, %0d record words, directed cases from frame %0d, reset released at %0d ps",
                 edges.size(), record_words, directed_frame, release_ps);
        ready = 1'b1;

        // Release the reset between clock edges
        #(release_ps);
        rst_n = 1'b1;
    end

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

    // Drive din at the record's edges, then at the directed cases
    // Every delay here must be positive, because the Verilator build assumes no zero delays.
    initial begin
        wait (ready);
        #0.5;
        for (int index = 0; index < edges.size(); index++) begin
            if (index > 0 || edges[0] > 0)
                #(edges[index] - (index > 0 ? edges[index - 1] : 0));
            din = ~din;
        end

        // Leave din low between the record and the directed cases
        #(quiet_clock * PERIOD + MID_PERIOD - $realtime);
        din = 1'b0;
        for (int index = 0; index < CASES; index++) begin
            #(case_rise[index] - $realtime);
            din = 1'b1;
            #(case_fall[index] - $realtime);
            din = 1'b0;
        end
    end

    // Check each frame end in the middle of the clock periods around it
    // Words between the record and the directed cases are checked for timing only.
    initial begin
        longint due;
        int     low;
        int     high;
        bit     judged;
        string  problem;
        wait (ready);
        for (slot = 0; slot < directed_frame + CASES; slot++) begin
            due = first_edge + (slot + 1) * frame - 1;
            judged = 1'b1;
            if (slot < record_words) begin
                low = expected[slot];
                high = low;
            end else if (slot >= directed_frame) begin
                low = case_low[slot - directed_frame];
                high = case_high[slot - directed_frame];
            end else
                judged = 1'b0;

            problem = "";
            #((due - 1) * PERIOD + PERIOD / 2.0 - $realtime);
            if (word_valid !== 1'b0)
                problem = {problem, $sformatf(", word_valid %b a clock early", word_valid)};
            #(PERIOD);
            if (word_valid !== 1'b1)
                problem = {problem, $sformatf(", word_valid %b", word_valid)};
            else if (judged && (^word === 1'bx || word < low || word > high)) begin
                if (low == high)
                    problem = {problem, $sformatf(", word %0d, expected %0d", word, low)};
                else
                    problem = {problem, $sformatf(", word %0d, expected %0d to %0d", word, low, high)};
            end
            #(PERIOD);
            if (word_valid !== 1'b0)
                problem = {problem, $sformatf(", word_valid %b a clock late", word_valid)};

            // Count each frame at most once
            if (judged)
                compared++;
            if (slot >= directed_frame)
                $display("decimator_tb: directed case %0d gave word %0d, %0d to %0d accepted", slot - directed_frame,
                         word, low, high);
            if (problem != "") begin
                failures++;
                if (failures <= MAX_REPORTS)
                    $display("decimator_tb: frame %0d ending at clock %0d%s", slot, due, problem);
            end
            if ((slot + 1) % 16 == 0)
                $display("decimator_tb: %0d frames, %0d failures so far", slot + 1, failures);
        end
        $display("decimator_tb: result failures %0d words %0d", failures, compared);
        $finish;
    end

    // Catch word_valid anywhere but at a frame end
    initial begin
        longint clock;
        wait (ready);
        forever begin
            @(word_valid);
            clock = $time / PERIOD;
            if (word_valid !== 1'b0 && (word_valid !== 1'b1 || clock < first_edge + frame - 1
                    || (clock - first_edge + 1) % frame != 0)) begin
                failures++;
                if (failures <= MAX_REPORTS)
                    $display("decimator_tb: word_valid %b at %0t, clock %0d, not at a frame end", word_valid,
                             $time, clock);
            end
        end
    end

endmodule
