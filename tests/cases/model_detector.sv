// Detector of the macro model, driven alone
`timescale 1ns/1ps
module model_detector;
    logic             clk = 1'b0;
    logic [15:1]      therm = '0;
    logic [3:0]       bin = '0;
    logic             ref_cell = 1'b0;
    logic [16:0][3:0] trim = {17{4'd8}};
    logic             pd_en = 1'b0, pd_reset = 1'b1, pd_swap = 1'b0, pd_binary = 1'b0;
    logic             pd_lead;
    real              out;
    int               group, partner = 0, rising_cycles, falling_cycles, code;
    bit               phase = 1'b0;
    string            path;

    sulvane_dac_model #(.UPDATE_NS(0.0)) model (.*);

    always #0.5 clk = ~clk;

    // Toggle the group under test and MSB0 together, B as one group at index 16
    // A partner thermometer group, where given, toggles with them.
    always @(negedge clk) begin
        phase = ~phase;
        ref_cell <= phase;
        if (group == 16) bin <= {4{phase}};
        else             therm[group] <= phase;
        if (partner > 0) therm[partner] <= phase;
    end

    task automatic expect_lag(input string when);
        if (pd_lead !== 1'b0) $fatal(1, "model_detector: pd_lead %b %s", pd_lead, when);
    endtask

    initial begin
        if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model_detector: no +parameters=");
        if (!$value$plusargs("group=%d", group) || group < 1 || group > 16) $fatal(1, "model_detector: no +group=");
        if (!$value$plusargs("rising=%d", rising_cycles)) $fatal(1, "model_detector: no +rising=");
        if (!$value$plusargs("falling=%d", falling_cycles)) $fatal(1, "model_detector: no +falling=");
        if ($value$plusargs("code=%d", code)) trim[group - 1] = 4'(code);
        if ($value$plusargs("partner=%d", partner) && (partner < 1 || partner > 15 || partner == group))
            $fatal(1, "model_detector: +partner= must be another thermometer group");
        pd_binary = group == 16;
        model.load(path);

        // Hold the detector in reset, then release it between edges
        pd_en = 1'b1;
        repeat (8) @(posedge clk);
        expect_lag("while reset");
        #0.25 pd_reset = 1'b0;
        #0.1 expect_lag("before the first counted edge");

        // Count rising transitions, then falling ones
        repeat (rising_cycles) @(posedge clk);
        #0.25 pd_swap = 1'b1;
        repeat (falling_cycles) @(posedge clk);
        #0.25;
        $display("model_detector: counted %0d, mean %.4f ps, pd_lead %b", model.counted, model.skew_mean * 1e12,
                 pd_lead);
        pd_reset = 1'b1;
        #0.1 expect_lag("after reset rises");
        $finish;
    end
endmodule
