// Sulvane front end
`timescale 1ns/1ps
module sulvane_frontend (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  data,
    input  logic        cal_enable,
    input  logic [4:0]  cal_group,
    output logic [15:1] therm,
    output logic [3:0]  bin,
    output logic        ref_cell
);
    localparam logic [4:0] BINARY_GROUP = 5'd16;

    // Register the input code
    logic [7:0] data_q;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) data_q <= 8'd0;
        else        data_q <= data;

    // Synchronise the calibration controls from cal_clk
    logic [1:0] enable_sync;
    logic [4:0] group_meta, group_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable_sync <= 2'b00;
            group_meta  <= 5'd0;
            group_sync  <= 5'd0;
        end else begin
            enable_sync <= {enable_sync[0], cal_enable};
            group_meta  <= cal_group;
            group_sync  <= group_meta;
        end

    // Toggle every cycle while calibrating
    logic phase;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)              phase <= 1'b0;
        else if (enable_sync[1]) phase <= ~phase;
        else                     phase <= 1'b0;

    // Decode the upper nibble to a thermometer code
    logic [15:1] decoded;
    always_comb begin
        for (int slot = 1; slot <= 15; slot++)
            decoded[slot] = (data_q[7:4] >= 4'(slot));
    end

    // Build the calibration pattern
    // The other thermometer cells rest 7 on and the rest off. While a thermometer group is measured B rests at 0111,
    // which leaves one LSB of imbalance; while B is measured the 16 LSB imbalance can't be avoided.
    logic [15:1] cal_therm;
    logic [3:0]  rank [15:1];
    logic [3:0]  cal_bin;
    always_comb begin
        for (int slot = 1; slot <= 15; slot++) begin
            rank[slot] = (group_sync != BINARY_GROUP && slot > group_sync) ? 4'(slot - 1) : 4'(slot);
            if (slot == group_sync) cal_therm[slot] = phase;
            else                    cal_therm[slot] = (rank[slot] <= 4'd7);
        end
        cal_bin = (group_sync == BINARY_GROUP) ? {4{phase}} : 4'b0111;
    end

    // Register the slot data after the multiplexer
    logic [15:1] therm_q;
    logic [3:0]  bin_q;
    logic        ref_q;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            therm_q <= '0;
            bin_q   <= '0;
            ref_q   <= 1'b0;
        end else if (enable_sync[1]) begin
            therm_q <= cal_therm;
            bin_q   <= cal_bin;
            ref_q   <= phase;
        end else begin
            therm_q <= decoded;
            bin_q   <= data_q[3:0];
            ref_q   <= 1'b0;
        end

    // Launch the cell data on the falling edge
    // Keep this rank free of logic: it has half a cycle, and it moves the cell data half a period away from every
    // group clock edge, outside the cells' capture window at every corner and trim code.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            therm    <= '0;
            bin      <= '0;
            ref_cell <= 1'b0;
        end else begin
            therm    <= therm_q;
            bin      <= bin_q;
            ref_cell <= ref_q;
        end
endmodule
