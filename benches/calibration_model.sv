// Calibration on the macro model
`timescale 1ns/1ps
module calibration_model;
    localparam int GROUPS = 17;
    localparam int CAL_CYCLES = 500000;

    logic             clk = 1'b0;
    logic             cal_clk = 1'b0;
    logic             rst_n = 1'b0;
    logic             cal_start = 1'b0;
    logic             pd_lead;
    logic [15:1]      therm;
    logic [3:0]       bin;
    logic             ref_cell;
    logic [16:0][3:0] trim;
    logic             pd_en, pd_reset, pd_swap, pd_binary, cal_done, cal_error;
    real              out;
    int               file, windows, cycles;
    string            parameters_path, codes_path;

    sulvane_logic logic_top (.clk, .cal_clk, .rst_n, .data(8'd128), .cal_start, .pd_lead, .therm, .bin, .ref_cell,
                             .trim, .pd_en, .pd_reset, .pd_swap, .pd_binary, .cal_done, .cal_error);

    // Skip the refresh of out, since the search reads only pd_lead
    sulvane_dac_model #(.UPDATE_NS(0.0)) model (.clk, .therm, .bin, .ref_cell, .trim, .pd_en, .pd_reset, .pd_swap,
                                                .pd_binary, .pd_lead, .out);

    // Run cal_clk a quarter clock period after clk
    // The two clocks are unrelated in the product; the offset keeps pd_swap from changing on a clk edge.
    always #0.5 clk = ~clk;
    initial begin
        #0.25;
        forever #5 cal_clk = ~cal_clk;
    end

    // Count the detector windows
    always @(negedge pd_reset) windows++;

    initial begin
        windows = 0;
        if (!$value$plusargs("parameters=%s", parameters_path)) $fatal(1, "calibration_model: no +parameters= file");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "calibration_model: no +codes= file");
        model.load(parameters_path);

        // Run the search from reset
        #20 rst_n = 1'b1;
        #20 cal_start = 1'b1;
        for (cycles = 0; cycles < CAL_CYCLES && !cal_done; cycles++) @(posedge cal_clk);
        if (!cal_done) $fatal(1, "calibration_model: no cal_done after %0d cal_clk cycles", CAL_CYCLES);
        #10;

        // Write the final codes
        file = $fopen(codes_path, "w");
        if (file == 0) $fatal(1, "calibration_model: can't write %s", codes_path);
        for (int group = 0; group < GROUPS; group++) $fwrite(file, "%0d %0d\n", group, trim[group]);
        $fclose(file);
        $display("calibration_model: %0d windows in %0d cal_clk cycles, MSB0 at %0d, cal_error %0d", windows, cycles,
                 trim[16], cal_error);
        $finish;
    end
endmodule
