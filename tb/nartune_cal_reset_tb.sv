// Reset test for nartune_cal, counts output bits left x or z

`timescale 1ns / 1ps

module nartune_cal_reset_tb;

    logic       clk_ref = 1'b0;
    logic       clk_div = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       ready = 1'b0;
    logic       amp_high = 1'b0;
    logic       ref_running = 1'b0;
    logic       div_running = 1'b0;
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

    always #10 if (ref_running) clk_ref = ~clk_ref;
    always #1.667 if (div_running) clk_div = ~clk_div;

    // a comparator that finds the swing high from tail code 10 up
    always @(posedge clk_ref) amp_high <= tail >= 5'd10;

    integer unknowns = 0;
    integer wrong_values = 0;

    task automatic check(input string label);
        logic [18:0] outputs;
        integer      found;
        outputs = {band, tail, hold, done, count};
        found = 0;
        for (int i = 0; i < 19; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                found++;
        unknowns = unknowns + found;
        if (found == 0 && (band !== 4'd8 || tail !== 5'd11 || hold !== 1'b0 || done !== 1'b0 || count !== 8'd0))
            wrong_values = wrong_values + 1;
        $display("%-36s band %b tail %b hold %b done %b count %b", label, band, tail, hold, done, count);
    endtask

    initial begin
        // reset with both clocks stopped
        rst_n = 1'b0;
        #5 check("in reset, no clock edge yet");

        // clocks start, DIV8 still stopped
        ref_running = 1'b1;
        #100 check("in reset, reference running");
        rst_n = 1'b1;
        #200 check("after release, DIV8 stopped");

        // reset in the middle of a search
        ready = 1'b1;
        div_running = 1'b1;
        @(posedge clk_ref);
        #3 start = 1'b1;
        #40 start = 1'b0;
        #700 if (hold !== 1'b1) begin
            $display("search not running when reset was asserted");
            wrong_values = wrong_values + 1;
        end
        rst_n = 1'b0;
        #1 check("reset during a search");
        #100 rst_n = 1'b1;
        #100 check("after the second release");

        // reset in the middle of the amplitude search, on its second trial (code 8)
        @(posedge clk_ref);
        #3 start = 1'b1;
        #40 start = 1'b0;
        #80 if (tail !== 5'd8 || hold !== 1'b1) begin
            $display("amplitude search not under way when reset was asserted");
            wrong_values = wrong_values + 1;
        end
        rst_n = 1'b0;
        #1 check("reset during the amplitude search");
        #100 rst_n = 1'b1;
        #100 check("after the third release");

        $display("reset_mismatches = %0d", wrong_values);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
