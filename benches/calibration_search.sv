// Calibration search on measured switching times
`timescale 1ns/1ps
module calibration_search;
    localparam int GROUPS = 17;        // T1 to T15, B, MSB0
    localparam int CODES = 16;

    logic             cal_clk = 1'b0;
    logic             rst_n = 1'b0;
    logic             start = 1'b0;
    logic             pd_lead;
    logic [16:0][3:0] trim;
    logic             cal_enable, pd_en, pd_reset, pd_swap, pd_binary, cal_done, cal_error;
    logic [4:0]       cal_group;
    real              switching [GROUPS][CODES];
    real              flip [GROUPS];
    real              flip_thermometer, flip_binary;
    int               file, status, windows;
    string            times_path, codes_path;

    sulvane_calibration calibration (.*);

    always #5 cal_clk = ~cal_clk;

    // Decide as the detector does: lead while the group's time less MSB0's is below its flip point
    always_comb begin
        pd_lead = 1'b0;
        if (cal_enable && cal_group >= 1 && cal_group <= 16)
            pd_lead = switching[cal_group - 1][trim[cal_group - 1]] - switching[GROUPS - 1][trim[16]]
                      < flip[cal_group - 1];
    end

    // Count the detector windows
    always @(negedge pd_reset) windows++;

    // Read the switching times, one line for each group and code: group code picoseconds
    initial begin
        windows = 0;
        if (!$value$plusargs("times=%s", times_path)) $fatal(1, "calibration_search: no +times= file");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "calibration_search: no +codes= file");
        foreach (switching[group, code]) switching[group][code] = -1.0e9;

        // Take the detector's flip points, thermometer for T1 to T15 and binary for B
        if (!$value$plusargs("flip_thermometer=%f", flip_thermometer))
            $fatal(1, "calibration_search: no +flip_thermometer= in picoseconds");
        if (!$value$plusargs("flip_binary=%f", flip_binary))
            $fatal(1, "calibration_search: no +flip_binary= in picoseconds");
        foreach (flip[group]) flip[group] = group < 15 ? flip_thermometer : flip_binary;
        flip[GROUPS - 1] = 0.0;

        file = $fopen(times_path, "r");
        if (file == 0) $fatal(1, "calibration_search: can't open %s", times_path);
        for (int line = 0; line < GROUPS * CODES; line++) begin
            int group, code;
            real value;
            status = $fscanf(file, "%d %d %f\n", group, code, value);
            if (status != 3 || group < 0 || group >= GROUPS || code < 0 || code >= CODES)
                $fatal(1, "calibration_search: line %0d of %s is not 'group code picoseconds'", line + 1, times_path);
            switching[group][code] = value;
        end
        $fclose(file);
        foreach (switching[group, code])
            if (switching[group][code] < -1.0e8) $fatal(1, "calibration_search: group %0d code %0d missing", group, code);

        // Run the search
        #20 rst_n = 1'b1;
        #20 start = 1'b1;
        wait (cal_done);
        #10;

        // Write the final codes
        file = $fopen(codes_path, "w");
        for (int group = 0; group < GROUPS; group++) $fwrite(file, "%0d %0d\n", group, trim[group]);
        $fclose(file);
        $display("calibration_search: flip points %.3f ps (thermometer) and %.3f ps (binary)", flip_thermometer,
                 flip_binary);
        $display("calibration_search: %0d windows, MSB0 at %0d, cal_error %0d", windows, trim[16], cal_error);
        $finish;
    end

    // Stop a search that never ends
    initial begin
        #5ms;
        $fatal(1, "calibration_search: no cal_done after 5 ms");
    end
endmodule
