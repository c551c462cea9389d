// Trim loop bench logic
`timescale 1ns/1ps
module trim_loop_logic #(
    parameter int GROUP = 1
) (
    input  logic [3:0]  inputs,   // clk 0, cal_clk 1, pd_lead 2, launch 3
    output logic [31:0] drive     // therm[15:1] 14:0, bin 18:15, ref 19, group trim 23:20, MSB0 trim 27:24,
                                  // pd_en 28, pd_reset 29, pd_swap 30, cal_done 31
);
    logic             rst_n, start;
    logic [16:0][3:0] trim;
    logic             cal_enable, pd_en, pd_reset, pd_swap, cal_done, cal_error;
    logic [4:0]       cal_group;
    logic [15:1]      therm;
    logic [3:0]       bin;
    logic             ref_cell;
    logic [19:0]      cells = '0;
    wire              clk = inputs[0];
    wire              cal_clk = inputs[1];
    wire              pd_lead = inputs[2];
    wire              launch = inputs[3];

    // Release reset and start before the first cal_clk edge
    initial begin
        rst_n = 1'b0;
        start = 1'b0;
        #1 rst_n = 1'b1;
        start = 1'b1;
    end

    // Keep the group toggling after the search, so the residual can be measured
    sulvane_frontend frontend (
        .clk, .rst_n, .data(8'd128), .cal_enable(cal_enable | cal_done), .cal_group(cal_done ? 5'(GROUP) : cal_group),
        .therm, .bin, .ref_cell
    );

    // Search one group with no offset removal, to keep the transistor run short
    // Windows here are 60 clock cycles (six 200 MHz cal_clk cycles in each polarity) against the product's 200,
    // because the transistor run must stay within its CPU budget. The pd bench holds the detector to the 200-cycle
    // window. Start-up waits 110 ns, above the detector's 100.6 ns at typical (pd, startup_ns). The deck ties
    // pd_binary low, since this bench trims a thermometer cell.
    sulvane_calibration #(
        .FIRST_GROUP(GROUP), .LAST_GROUP(GROUP), .REMOVE_OFFSET(1'b0), .HALF_WINDOW(6), .STARTUP_CYCLES(22)
    ) calibration (
        .cal_clk, .rst_n, .start, .pd_lead, .trim, .cal_enable, .cal_group,
        .pd_en, .pd_reset, .pd_swap, .pd_binary(), .cal_done, .cal_error
    );

    // Move the cell data on each edge of the launch flip-flop
    // The deck toggles one kit flip-flop on the falling clock edge, so its edges carry the corner's own
    // clock-to-output delay of the front end's falling-edge rank.
    always @(launch) cells <= {ref_cell, bin, therm};
    assign drive[19:0] = cells;

    // Model the cal_clk domain's clock-to-output delay at typical
    assign #0.5 drive[31:20] = {cal_done, pd_swap, pd_reset, pd_en, trim[16], trim[GROUP - 1]};

    // Report each decision
    always @(posedge cal_clk)
        if (calibration.state == calibration.DECIDE)
            $display("trim_loop: %t code %0d reads %s", $realtime, trim[GROUP - 1], calibration.lead ? "lead" : "lag");
endmodule
