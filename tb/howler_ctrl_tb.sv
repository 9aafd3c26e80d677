// Self-checking testbench of howler_ctrl: reset state, enable sequence, code capture, ready timing,
// code changes while enabled, and short low pulses on en at every clock phase.
`timescale 1ns / 1ps

module howler_ctrl_tb;

    localparam real PERIOD = 20.0;
    localparam int COUNT = 256;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic [5:0] trim = 6'd0;
    logic [5:0] code;
    logic       bias_en;
    logic       ready;

    int failures = 0;
    realtime enabled_at;
    int unknown_outputs = 0;

    howler_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    task automatic check(input logic condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s (code %0d, bias_en %b, ready %b)", $time, what, code, bias_en, ready);
        end
    endtask

    task automatic count_unknown(input string when);
        if ((^{code, bias_en, ready}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t ns after %s: code %b, bias_en %b, ready %b", $time, when, code, bias_en, ready);
        end
    endtask

    // ready must rise no earlier than the count after enable, and within six cycles of it
    task automatic expect_ready(input realtime start, input string what);
        wait (ready === 1'b1 || $realtime - start > (COUNT + 8) * PERIOD);
        check(ready === 1'b1, {what, ": ready never rose"});
        check($realtime - start >= COUNT * PERIOD, {what, ": ready rose before the settling count"});
        check($realtime - start <= (COUNT + 6) * PERIOD, {what, ": ready rose late"});
    endtask

    initial begin
        // reset, with every input unknown but rst_n
        trim = 'x;
        en = 1'bx;
        #(3.3 * PERIOD);
        count_unknown("reset");
        check(code == 6'd32 && !bias_en && !ready, "reset gives code 32 with the channel off");
        en = 1'b0;
        trim = 6'd45;
        #(2 * PERIOD) rst_n = 1'b1;
        #(3 * PERIOD);
        count_unknown("release of reset");
        check(!bias_en && !ready, "channel stays off until enabled");

        // enable takes the code and turns the bias on
        en = 1'b1;
        enabled_at = $realtime;
        #(4 * PERIOD);
        check(bias_en, "bias on within four cycles of enable");
        check(code == 6'd45, "code taken on enable");
        check(!ready, "ready low while settling");
        expect_ready(enabled_at, "first enable");

        // a code written bit by bit while enabled is ignored
        for (int bit_index = 0; bit_index < 6; bit_index++) begin
            trim[bit_index] = ~trim[bit_index];
            #(3 * PERIOD);
            check(code == 6'd45, "code held while enabled");
            check(ready, "ready held while enabled");
        end

        // en low drops ready and the bias at once
        trim = 6'd7;
        #(0.3 * PERIOD) en = 1'b0;
        #0.1;
        check(!ready, "ready falls with en");
        check(!bias_en, "bias off with en");
        #(5 * PERIOD);
        en = 1'b1;
        enabled_at = $realtime;
        #(4 * PERIOD);
        check(code == 6'd7, "code taken on re-enable");
        expect_ready(enabled_at, "re-enable");

        // a 15 ns low pulse on en at every phase of the clock starts a new sequence
        for (int phase = 0; phase < 20; phase += 2) begin
            trim = 6'(phase + 10);
            @(posedge clk);
            #(phase);
            en = 1'b0;
            #15;
            en = 1'b1;
            enabled_at = $realtime;
            check(!ready, $sformatf("ready low after a short pulse at phase %0d ns", phase));
            #(4 * PERIOD);
            check(code == 6'(phase + 10), $sformatf("code taken after a short pulse at phase %0d ns", phase));
            check(bias_en, $sformatf("bias back on after a short pulse at phase %0d ns", phase));
            expect_ready(enabled_at, $sformatf("short pulse at phase %0d ns", phase));
        end

        // reset while enabled
        rst_n = 1'b0;
        #1;
        count_unknown("reset while enabled");
        check(code == 6'd32 && !bias_en && !ready, "reset while enabled gives code 32 with the channel off");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
