// Self-checking testbench for nartune_cal, runs the cases of +cases=FILE, +events=FILE and +model=FILE
// with the amplitude cases of +amp=FILE

`timescale 1ns / 1fs

module nartune_cal_tb;

    localparam real REF_PERIOD = 20.0;
    localparam real START_OFFSET = 3.0;
    localparam real EVENT_OFFSET = 7.0;
    localparam real CASE_TIMEOUT = 5000.0;
    localparam real TARGET_MHZ = 2400.0;
    localparam real COUNT_STEP_MHZ = 25.0;
    localparam int  TRIAL_CYCLES = 20;
    localparam int  SEARCH_WINDOWS = 4;
    localparam int  TAIL_CODES = 32;
    localparam logic [4:0] TAIL_RESET_CODE = 5'd11;

    logic       clk_ref = 1'b0;
    logic       clk_div = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       ready = 1'b0;
    logic       amp_high = 1'b0;
    wire  [3:0] band;
    wire  [4:0] tail;
    wire        hold;
    wire        done;
    wire  [7:0] count;

    nartune_cal dut (
        .clk_ref(clk_ref),
        .clk_div(clk_div),
        .rst_n(rst_n),
        .start(start),
        .ready(ready),
        .amp_high(amp_high),
        .band(band),
        .tail(tail),
        .hold(hold),
        .done(done),
        .count(count)
    );

    always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

    // behavioural VCO and DIV8
    real    frequency_mhz[0:15];
    real    low_mhz[0:15];
    real    high_mhz[0:15];
    integer stop_trial = -1;
    integer trial_index = -1;
    logic   div_running;
    logic   div_phase = 1'b0;

    assign div_running = ready && (stop_trial < 0 || trial_index < stop_trial);

    // The divider phase runs from t = 0.37 ns and is only passed to clk_div
    // while DIV8 runs, so restarts stay off the reference grid.
    initial begin
        #0.37;
        forever
            #(4000.0 / frequency_mhz[band]) div_phase = ~div_phase;
    end

    always @(div_phase)
        if (div_running)
            clk_div = div_phase;

    // behavioural detector and comparator
    // The comparator decides on each rising edge of clk_ref from the swing of
    // the tail code then applied, at band code 8 and VTUNE 0.6 V.
    real swing_mv[0:TAIL_CODES-1];
    real trip_mv = 0.0;

    always @(posedge clk_ref)
        amp_high <= $isunknown(tail) ? 1'bx : swing_mv[tail] > trip_mv;

    // trial logs, sampled on the reference clock
    // The tail code is read on the edges where the logic takes the
    // comparator's decision (dut.amp_decide), so the log holds the codes decided.
    string  tried;
    string  tail_tried;
    logic   searching = 1'b0;
    logic   hold_error = 1'b0;
    logic   freeze_error = 1'b0;
    logic   window_seen = 1'b0;
    logic [3:0] last_band;
    logic [4:0] frozen_tail;

    always @(posedge clk_ref) begin
        if (searching) begin
            if (!hold || done)
                hold_error = 1'b1;
            if (hold && (trial_index < 0 || band !== last_band)) begin
                tried = {tried, $sformatf("%h", band)};
                trial_index = trial_index + 1;
                last_band = band;
            end
            if (dut.amp_decide === 1'b1)
                tail_tried = {tail_tried, $sformatf(".%0d", tail)};
            if (window_seen && tail !== frozen_tail)
                freeze_error = 1'b1;
        end
    end

    // the tail must stay put from the first window to the end of the search
    always @(posedge dut.window)
        if (searching && !window_seen) begin
            window_seen = 1'b1;
            frozen_tail = tail;
        end

    // tally
    integer failures = 0;
    integer cases = 0;
    integer model_cases = 0;
    real    least_margin_mhz;
    string  misses = "";

    task automatic tally(input string name, input logic ok);
        cases = cases + 1;
        if (!ok) begin
            failures = failures + 1;
            misses = {misses, " ", name};
        end
    endtask

    function automatic logic outputs_at_reset();
        return band === 4'd8 && tail === TAIL_RESET_CODE && hold === 1'b0 && done === 1'b0 && count === 8'd0;
    endfunction

    // amplitude cases, by name
    string  amp_names[$];
    string  amp_trials[$];
    integer amp_codes[$];
    real    amp_trips[$];
    real    amp_swings[$];
    integer expect_tail;
    string  expect_tail_tried;

    function automatic void use_amplitude(input string name, input string path, input integer line_number);
        integer found;
        found = -1;
        foreach (amp_names[i])
            if (amp_names[i] == name)
                found = i;
        if (found < 0) begin
            $display("error: %s line %0d names amplitude case %s, which the +amp file does not hold",
                     path, line_number, name);
            $fatal(1);
        end
        for (int code = 0; code < TAIL_CODES; code++)
            swing_mv[code] = amp_swings[found * TAIL_CODES + code];
        trip_mv = amp_trips[found];
        expect_tail = amp_codes[found];
        expect_tail_tried = amp_trials[found];
    endfunction

    // true when the trial log ends with the expected trials of one whole search
    function automatic logic tail_log_right(input logic whole);
        string expected;
        expected = {".", expect_tail_tried};
        if (whole)
            return tail_tried == expected;
        if (tail_tried.len() < expected.len())
            return 1'b0;
        return tail_tried.substr(tail_tried.len() - expected.len(), tail_tried.len() - 1) == expected;
    endfunction

    // one search
    // start is raised just after a reference edge and held for two cycles,
    // and the call returns one cycle after done rises or at the time-out.
    task automatic search(input integer ready_ns, output realtime t_ready, output realtime t_done,
                          output logic timed_out);
        timed_out = 1'b0;

        // DIV8 is stopped until ready, as when the PLL has not yet started it
        if (ready_ns > 0)
            ready = 1'b0;

        @(posedge clk_ref);
        #(START_OFFSET) start = 1'b1;
        t_ready = $realtime + ready_ns;
        @(posedge clk_ref);
        #(START_OFFSET) searching = 1'b1;

        fork
            begin
                if (ready_ns > 0) begin
                    #(ready_ns - REF_PERIOD);
                    ready = 1'b1;
                end
            end
            begin
                repeat (2) @(posedge clk_ref);
                #(START_OFFSET) start = 1'b0;
            end
        join_none

        wait_done(CASE_TIMEOUT + ready_ns, t_done, timed_out);
    endtask

    task automatic wait_done(input realtime timeout, output realtime t_done, output logic timed_out);
        timed_out = 1'b0;
        fork : wait_for_done
            begin
                @(posedge done);
                searching = 1'b0;
                disable wait_for_done;
            end
            begin
                #(timeout);
                timed_out = 1'b1;
                disable wait_for_done;
            end
        join
        t_done = $realtime;
        searching = 1'b0;
        @(posedge clk_ref);
        #1;
    endtask

    function automatic void clear_log(input integer stop);
        stop_trial = stop;
        tried = "";
        tail_tried = "";
        trial_index = -1;
        hold_error = 1'b0;
        freeze_error = 1'b0;
        window_seen = 1'b0;
    endfunction

    function automatic string notes(input logic ok, input logic timed_out);
        string note;
        note = ok ? "pass" : "FAIL";
        if (timed_out)
            note = {note, ", timed out"};
        if (hold_error)
            note = {note, ", hold or done wrong during the search"};
        if (freeze_error)
            note = {note, ", tail moved during the band search"};
        if (tail !== 5'(expect_tail))
            note = {note, ", wrong tail code"};
        return note;
    endfunction

    // directed case: a table of exact multiples of 25 MHz, so every count is known
    task automatic run_case(input string name, input integer ready_ns, input integer stop,
                            input integer expect_code, input integer expect_count,
                            input string expect_tried);
        realtime t_ready;
        realtime t_done;
        logic    timed_out;
        logic    ok;

        clear_log(stop);
        search(ready_ns, t_ready, t_done, timed_out);

        ok = !timed_out && !hold_error && band === 4'(expect_code) && count === 8'(expect_count)
             && tried == expect_tried && hold === 1'b0 && done === 1'b1
             && !freeze_error && tail === 5'(expect_tail) && tail_log_right(1'b1);

        // no window may open before ready is seen
        if (ok && t_done - t_ready < expect_tried.len() * TRIAL_CYCLES * REF_PERIOD)
            ok = 1'b0;

        tally(name, ok);
        $display("case %-20s band %0d count %0d tried %-6s tail %0d tried %-15s done %0.0f ns after ready  %s",
                 name, band, count, tried, tail, tail_tried.substr(1, tail_tried.len() - 1), t_done - t_ready,
                 notes(ok, timed_out));

        ready = 1'b1;
    endtask

    // event case: start raised again, or rst_n asserted, at a given reference
    // cycle after the first start, with the window of that trial open
    task automatic run_event_case(input string name, input string kind, input string during, input integer cycle,
                                  input integer expect_code, input integer expect_count,
                                  input string expect_tried);
        realtime t_event;
        realtime t_done;
        logic    timed_out;
        logic    ok;
        logic    reset_seen;
        logic    in_search;
        string   note;

        clear_log(-1);
        reset_seen = 1'b1;
        timed_out = 1'b0;

        @(posedge clk_ref);
        #(START_OFFSET) start = 1'b1;
        @(posedge clk_ref);
        #(START_OFFSET) searching = 1'b1;
        @(posedge clk_ref);
        #(START_OFFSET) start = 1'b0;
        repeat (cycle - 2) @(posedge clk_ref);
        // the amplitude search runs while dut.tail_bit is not zero
        #(START_OFFSET) in_search = (during == "window") ? dut.window === 1'b1 : |dut.tail_bit === 1'b1;

        if (kind == "restart") begin
            // A new start abandons the search and begins a fresh one from code 8,
            // with hold kept high and done kept low throughout.
            start = 1'b1;
            t_event = $realtime;
            window_seen = 1'b0;
            repeat (2) @(posedge clk_ref);
            #(START_OFFSET) start = 1'b0;
            wait_done(CASE_TIMEOUT, t_done, timed_out);
        end else begin
            // Reset clears every output at once and the block then waits for a start.
            #(EVENT_OFFSET - START_OFFSET);
            searching = 1'b0;
            window_seen = 1'b0;
            rst_n = 1'b0;
            #1 reset_seen = outputs_at_reset();
            #(2 * REF_PERIOD) rst_n = 1'b1;
            repeat (4) @(posedge clk_ref);
            #1 reset_seen = reset_seen && outputs_at_reset();
            search(0, t_event, t_done, timed_out);
        end

        ok = !timed_out && !hold_error && in_search && reset_seen && band === 4'(expect_code)
             && count === 8'(expect_count) && tried == expect_tried && hold === 1'b0 && done === 1'b1
             && t_done - t_event >= SEARCH_WINDOWS * TRIAL_CYCLES * REF_PERIOD
             && !freeze_error && tail === 5'(expect_tail) && tail_log_right(1'b0);

        note = notes(ok, timed_out);
        if (!in_search)
            note = {note, ", the ", during, " search not under way at the event"};
        if (!reset_seen)
            note = {note, ", outputs not at their reset values"};
        tally(name, ok);
        $display("case %-20s band %0d count %0d tried %-8s tail %0d done %0.0f ns after the last start  %s",
                 name, band, count, tried, tail, t_done - t_event, note);
    endtask

    // model case: the model's table at 0.6 V drives DIV8 (low_mhz and high_mhz hold
    // 0.3 and 0.9 V), and the chosen code must be one that the search rule can end
    // on, with 2.4 GHz inside its band. The model's swings at code 8 and 0.6 V drive
    // the comparator, and the tail code must be the rule's.
    task automatic run_model_case(input string name, input string expect_codes);
        realtime t_ready;
        realtime t_done;
        logic    timed_out;
        logic    ok;
        logic    code_right;
        logic    count_right;
        string   note;
        string   digit;
        integer  code;
        integer  reading;
        real     margin_mhz;

        clear_log(-1);
        search(0, t_ready, t_done, timed_out);

        code_right = 1'b0;
        for (int i = 0; i < expect_codes.len(); i++) begin
            digit = expect_codes.substr(i, i);
            code = digit.atohex();
            if (band === code[3:0])
                code_right = 1'b1;
        end

        // a window reads floor(f / 25 MHz) or one more
        reading = $rtoi($floor(frequency_mhz[band] / COUNT_STEP_MHZ + 1e-9));
        margin_mhz = TARGET_MHZ - low_mhz[band];
        if (high_mhz[band] - TARGET_MHZ < margin_mhz)
            margin_mhz = high_mhz[band] - TARGET_MHZ;

        count_right = count === 8'(reading) || count === 8'(reading + 1);
        ok = !timed_out && !hold_error && code_right && count_right && hold === 1'b0 && done === 1'b1
             && !freeze_error && tail === 5'(expect_tail)
             && (tried.len() == SEARCH_WINDOWS || tried.len() == SEARCH_WINDOWS + 1)
             && t_done - t_ready >= tried.len() * TRIAL_CYCLES * REF_PERIOD
             && margin_mhz >= 0.0;

        note = notes(ok, timed_out);
        if (!code_right)
            note = {note, ", code not among the right ones"};
        if (!count_right)
            note = {note, ", count not a reading of the code"};
        if (margin_mhz < 0.0)
            note = {note, ", 2.4 GHz outside the band"};
        if (model_cases == 0 || margin_mhz < least_margin_mhz)
            least_margin_mhz = margin_mhz;
        model_cases = model_cases + 1;
        tally(name, ok);
        $display("case %-20s band %0d count %0d tried %-6s tail %0d done %0.0f ns after ready  codes %-4s margin %0.1f MHz  %s",
                 name, band, count, tried, tail, t_done - t_ready, expect_codes, margin_mhz, note);
    endtask

    // case files
    function automatic integer open_cases(input string path);
        integer file;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open case file %s", path);
            $fatal(1);
        end
        return file;
    endfunction

    function automatic logic skipped(input string line);
        return line.len() == 0 || line[0] == "#" || line[0] == "\n";
    endfunction

    integer table_mhz[0:15];

    function automatic void check_table(input string path, input integer line_number);
        for (int code = 0; code < 16; code++) begin
            if (table_mhz[code] <= 0 || table_mhz[code] % 25 != 0) begin
                $display("error: %s line %0d, code %0d at %0d MHz is not a positive multiple of 25 MHz",
                         path, line_number, code, table_mhz[code]);
                $fatal(1);
            end
            frequency_mhz[code] = table_mhz[code];
        end
    endfunction

    // words of a line, split at white space
    string words[$];

    function automatic void split(input string line);
        string word;
        words.delete();
        word = "";
        for (int i = 0; i < line.len(); i++) begin
            // Icarus reads "\r" as a plain r, so the blanks are given by their codes.
            if (line[i] == 8'h20 || line[i] == 8'h09 || line[i] == 8'h0a || line[i] == 8'h0d) begin
                if (word.len() > 0)
                    words.push_back(word);
                word = "";
            end else begin
                word = {word, line.substr(i, i)};
            end
        end
        if (word.len() > 0)
            words.push_back(word);
    endfunction

    // amplitude case file: name, trip, tail code, trials, 32 swings (mV)
    task automatic read_amplitudes(input string path);
        string  line;
        string  rest;
        integer file;
        integer line_number;
        integer code;
        real    value;

        file = open_cases(path);
        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number = line_number + 1;
            if (skipped(line))
                continue;

            split(line);
            if (words.size() != 4 + TAIL_CODES) begin
                $display("error: %s line %0d has %0d fields, expected %0d", path, line_number, words.size(),
                         4 + TAIL_CODES);
                $fatal(1);
            end
            if ($sscanf(words[2], "%d%s", code, rest) != 1 || !is_decimal(words[2]) || code >= TAIL_CODES) begin
                $display("error: %s line %0d, tail code '%s' is not 0 to 31", path, line_number, words[2]);
                $fatal(1);
            end
            amp_names.push_back(words[0]);
            amp_codes.push_back(code);
            amp_trials.push_back(words[3]);
            for (int i = 0; i <= TAIL_CODES; i++) begin
                if ($sscanf(words[i == 0 ? 1 : i + 3], "%f%s", value, rest) != 1 || !(value >= 0.0)) begin
                    $display("error: %s line %0d, '%s' is not a swing or trip in mV", path, line_number,
                             words[i == 0 ? 1 : i + 3]);
                    $fatal(1);
                end
                if (i == 0)
                    amp_trips.push_back(value);
                else
                    amp_swings.push_back(value);
            end
        end
        $fclose(file);
        if (amp_names.size() == 0) begin
            $display("error: %s holds no amplitude case", path);
            $fatal(1);
        end
    endtask

    task automatic run_directed(input string path);
        string  line;
        string  name;
        string  amplitude;
        string  expect_tried;
        integer file;
        integer fields;
        integer line_number;
        integer ready_ns;
        integer stop;
        integer expect_code;
        integer expect_count;

        file = open_cases(path);
        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number = line_number + 1;
            if (skipped(line))
                continue;

            fields = $sscanf(line, "%s %s %d %d %d %d %s %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d",
                             name, amplitude, ready_ns, stop, expect_code, expect_count, expect_tried,
                             table_mhz[0], table_mhz[1], table_mhz[2], table_mhz[3],
                             table_mhz[4], table_mhz[5], table_mhz[6], table_mhz[7],
                             table_mhz[8], table_mhz[9], table_mhz[10], table_mhz[11],
                             table_mhz[12], table_mhz[13], table_mhz[14], table_mhz[15]);
            if (fields != 23) begin
                $display("error: %s line %0d has %0d fields, expected 23", path, line_number, fields);
                $fatal(1);
            end
            check_table(path, line_number);
            use_amplitude(amplitude, path, line_number);
            run_case(name, ready_ns, stop, expect_code, expect_count, expect_tried);
        end
        $fclose(file);
    endtask

    task automatic run_events(input string path);
        string  line;
        string  name;
        string  amplitude;
        string  kind;
        string  during;
        string  expect_tried;
        integer file;
        integer fields;
        integer line_number;
        integer cycle;
        integer expect_code;
        integer expect_count;
        integer found;

        file = open_cases(path);
        line_number = 0;
        found = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number = line_number + 1;
            if (skipped(line))
                continue;

            fields = $sscanf(line, "%s %s %s %s %d %d %d %s %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d",
                             name, amplitude, kind, during, cycle, expect_code, expect_count, expect_tried,
                             table_mhz[0], table_mhz[1], table_mhz[2], table_mhz[3],
                             table_mhz[4], table_mhz[5], table_mhz[6], table_mhz[7],
                             table_mhz[8], table_mhz[9], table_mhz[10], table_mhz[11],
                             table_mhz[12], table_mhz[13], table_mhz[14], table_mhz[15]);
            if (fields != 24) begin
                $display("error: %s line %0d has %0d fields, expected 24", path, line_number, fields);
                $fatal(1);
            end
            if (during != "amplitude" && during != "window") begin
                $display("error: %s line %0d, search %s is neither amplitude nor window", path, line_number, during);
                $fatal(1);
            end
            if (kind != "restart" && kind != "reset") begin
                $display("error: %s line %0d, event %s is neither restart nor reset", path, line_number, kind);
                $fatal(1);
            end
            if (cycle < 3 || cycle > 100) begin
                $display("error: %s line %0d, event cycle %0d is outside 3 to 100", path, line_number, cycle);
                $fatal(1);
            end
            check_table(path, line_number);
            use_amplitude(amplitude, path, line_number);
            run_event_case(name, kind, during, cycle, expect_code, expect_count, expect_tried);
            found = found + 1;
        end
        $fclose(file);
        if (found == 0) begin
            $display("error: %s holds no event case", path);
            $fatal(1);
        end
    endtask

    localparam int MODEL_FIELDS = 3 + 1 + TAIL_CODES + 48;

    function automatic logic is_decimal(input string word);
        for (int i = 0; i < word.len(); i++)
            if (word[i] < "0" || word[i] > "9")
                return 1'b0;
        return word.len() > 0;
    endfunction

    task automatic run_models(input string path);
        string  line;
        string  rest;
        string  codes;
        integer file;
        integer line_number;
        integer found;
        real    value;

        file = open_cases(path);
        line_number = 0;
        found = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number = line_number + 1;
            if (skipped(line))
                continue;

            // name, codes the rule can end on (hex), tail code, trip and 32 swings (mV),
            // then 16 codes at each of 0.3, 0.6 and 0.9 V
            split(line);
            if (words.size() != MODEL_FIELDS) begin
                $display("error: %s line %0d has %0d fields, expected %0d", path, line_number, words.size(),
                         MODEL_FIELDS);
                $fatal(1);
            end
            codes = words[1];
            if (codes.len() == 0 || codes.len() > 16) begin
                $display("error: %s line %0d, expected codes '%s' are not 1 to 16 hex digits",
                         path, line_number, codes);
                $fatal(1);
            end
            for (int i = 0; i < codes.len(); i++)
                if (!((codes[i] >= "0" && codes[i] <= "9") || (codes[i] >= "a" && codes[i] <= "f"))) begin
                    $display("error: %s line %0d, expected codes '%s' are not hex digits",
                             path, line_number, codes);
                    $fatal(1);
                end
            if ($sscanf(words[2], "%d%s", expect_tail, rest) != 1 || expect_tail < 0 || expect_tail >= TAIL_CODES
                || !is_decimal(words[2])) begin
                $display("error: %s line %0d, tail code '%s' is not 0 to 31", path, line_number, words[2]);
                $fatal(1);
            end
            for (int i = 0; i <= TAIL_CODES; i++) begin
                if ($sscanf(words[i + 3], "%f%s", value, rest) != 1 || !(value >= 0.0)) begin
                    $display("error: %s line %0d, field %0d '%s' is not a swing or trip in mV",
                             path, line_number, i + 4, words[i + 3]);
                    $fatal(1);
                end
                if (i == 0)
                    trip_mv = value;
                else
                    swing_mv[i - 1] = value;
            end
            for (int i = 0; i < 48; i++) begin
                if ($sscanf(words[i + 36], "%f%s", value, rest) != 1 || !(value > 0.0)) begin
                    $display("error: %s line %0d, field %0d '%s' is not a positive frequency in MHz",
                             path, line_number, i + 37, words[i + 36]);
                    $fatal(1);
                end
                case (i / 16)
                    0: low_mhz[i % 16] = value;
                    1: frequency_mhz[i % 16] = value;
                    default: high_mhz[i % 16] = value;
                endcase
            end
            run_model_case(words[0], codes);
            found = found + 1;
        end
        $fclose(file);
        if (found == 0) begin
            $display("error: %s holds no model case", path);
            $fatal(1);
        end
    endtask

    initial begin
        string path;
        string amp_path;

        if (!$value$plusargs("cases=%s", path)) begin
            $display("error: no case file, give +cases=FILE");
            $fatal(1);
        end
        if (!$value$plusargs("amp=%s", amp_path)) begin
            $display("error: no amplitude case file, give +amp=FILE");
            $fatal(1);
        end
        read_amplitudes(amp_path);

        for (int code = 0; code < 16; code++)
            frequency_mhz[code] = 2400.0;
        rst_n = 1'b0;

        ready = 1'b1;
        #(2.2 * REF_PERIOD) rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);

        run_directed(path);
        if ($value$plusargs("events=%s", path))
            run_events(path);
        if ($value$plusargs("model=%s", path))
            run_models(path);

        $display("cases = %0d", cases);
        if (model_cases > 0) begin
            $display("model_cases = %0d", model_cases);
            $display("model_margin_mhz = %0.3f", least_margin_mhz);
        end
        $display("failures = %0d", failures);
        if (failures > 0)
            $display("misses:%s", misses);
        $finish;
    end

endmodule
