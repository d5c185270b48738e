// Self-checking testbench for nartune_cal, runs the cases of +cases=FILE

`timescale 1ns / 1fs

module nartune_cal_tb;

    localparam real REF_PERIOD = 20.0;
    localparam real START_OFFSET = 3.0;
    localparam real CASE_TIMEOUT = 5000.0;

    logic       clk_ref = 1'b0;
    logic       clk_div = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       ready = 1'b0;
    wire  [3:0] band;
    wire        hold;
    wire        done;
    wire  [7:0] count;

    nartune_cal dut (
        .clk_ref(clk_ref),
        .clk_div(clk_div),
        .rst_n(rst_n),
        .start(start),
        .ready(ready),
        .band(band),
        .hold(hold),
        .done(done),
        .count(count)
    );

    always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

    // behavioural VCO and DIV8
    real    frequency_mhz[0:15];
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

    // trial log, sampled on the reference clock
    string  tried;
    logic   searching = 1'b0;
    logic   hold_error = 1'b0;
    logic [3:0] last_band;

    always @(posedge clk_ref) begin
        if (searching) begin
            if (!hold || done)
                hold_error = 1'b1;
            if (hold && (trial_index < 0 || band !== last_band)) begin
                tried = {tried, $sformatf("%h", band)};
                trial_index = trial_index + 1;
                last_band = band;
            end
        end
    end

    // case runner
    integer failures = 0;
    integer cases = 0;

    task automatic run_case(input string name, input integer ready_ns, input integer stop,
                            input integer expect_code, input integer expect_count,
                            input string expect_tried, input integer windows);
        realtime t_ready;
        realtime t_done;
        logic    timed_out;
        logic    ok;
        string   note;

        stop_trial = stop;
        tried = "";
        trial_index = -1;
        hold_error = 1'b0;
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

        fork : wait_done
            begin
                @(posedge done);
                searching = 1'b0;
                disable wait_done;
            end
            begin
                #(CASE_TIMEOUT + ready_ns);
                timed_out = 1'b1;
                disable wait_done;
            end
        join
        t_done = $realtime;
        searching = 1'b0;
        @(posedge clk_ref);
        #1;

        ok = !timed_out && !hold_error && band === 4'(expect_code) && count === 8'(expect_count)
             && tried == expect_tried && hold === 1'b0 && done === 1'b1;

        // no window may open before ready is seen
        if (ok && t_done - t_ready < windows * 20 * REF_PERIOD)
            ok = 1'b0;

        cases = cases + 1;
        if (!ok)
            failures = failures + 1;
        note = ok ? "pass" : "FAIL";
        if (timed_out)
            note = {note, ", timed out"};
        if (hold_error)
            note = {note, ", hold or done wrong during the search"};
        $display("case %-20s band %0d count %0d tried %-6s done %0.0f ns after ready  %s",
                 name, band, count, tried, t_done - t_ready, note);

        ready = 1'b1;
    endtask

    // case file
    initial begin
        string  path;
        string  line;
        string  name;
        string  expect_tried;
        integer file;
        integer fields;
        integer line_number;
        integer ready_ns;
        integer stop;
        integer expect_code;
        integer expect_count;
        integer f[0:15];

        if (!$value$plusargs("cases=%s", path)) begin
            $display("error: no case file, give +cases=FILE");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open case file %s", path);
            $fatal(1);
        end

        for (int code = 0; code < 16; code++)
            frequency_mhz[code] = 2400.0;
        rst_n = 1'b0;

        ready = 1'b1;
        #(2.2 * REF_PERIOD) rst_n = 1'b1;
        repeat (4) @(posedge clk_ref);

        line_number = 0;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            line_number = line_number + 1;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;

            fields = $sscanf(line, "%s %d %d %d %d %s %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d",
                             name, ready_ns, stop, expect_code, expect_count, expect_tried,
                             f[0], f[1], f[2], f[3], f[4], f[5], f[6], f[7],
                             f[8], f[9], f[10], f[11], f[12], f[13], f[14], f[15]);
            if (fields != 22) begin
                $display("error: %s line %0d has %0d fields, expected 22", path, line_number, fields);
                $fatal(1);
            end
            for (int code = 0; code < 16; code++) begin
                if (f[code] <= 0 || f[code] % 25 != 0) begin
                    $display("error: %s line %0d, code %0d at %0d MHz is not a positive multiple of 25 MHz",
                             path, line_number, code, f[code]);
                    $fatal(1);
                end
                frequency_mhz[code] = f[code];
            end

            run_case(name, ready_ns, stop, expect_code, expect_count, expect_tried,
                     expect_tried.len());
        end
        $fclose(file);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
