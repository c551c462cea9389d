// Sulvane logic top
`timescale 1ns/1ps
module sulvane_logic (
    input  logic             clk,
    input  logic             cal_clk,
    input  logic             rst_n,
    input  logic [7:0]       data,
    input  logic             cal_start,
    input  logic             pd_lead,
    output logic [15:1]      therm,
    output logic [3:0]       bin,
    output logic             ref_cell,
    output logic [16:0][3:0] trim,
    output logic             pd_en,
    output logic             pd_reset,
    output logic             pd_swap,
    output logic             pd_binary,
    output logic             cal_done,
    output logic             cal_error
);
    logic       cal_enable;
    logic [4:0] cal_group;

    sulvane_frontend frontend (
        .clk, .rst_n, .data, .cal_enable, .cal_group, .therm, .bin, .ref_cell
    );

    sulvane_calibration calibration (
        .cal_clk, .rst_n, .start(cal_start), .pd_lead, .trim, .cal_enable, .cal_group,
        .pd_en, .pd_reset, .pd_swap, .pd_binary, .cal_done, .cal_error
    );
endmodule
