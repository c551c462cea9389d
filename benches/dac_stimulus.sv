// DAC bench stimulus
`timescale 1ns/1ps
module dac_stimulus #(
    parameter int TOGGLE_START = 1,
    parameter int TOGGLE_STOP = 22,
    parameter int RAMP_START = 24,
    parameter int RAMP_FIRST = 0,
    parameter int HOLD_CODE = 0,
    parameter int COPY_STOP = 28,
    parameter int SINE_START = 24 + 256,
    parameter int SINE_SAMPLES = 64,
    parameter int SINE_BIN = 31
) (
    input  logic [1:0]  inputs,  // clk 0, launch 1
    output logic [19:0] cells    // therm[15:1] at 14:0, bin[3:0] at 18:15, ref at 19
);
    wire clk = inputs[0];
    wire launch = inputs[1];
    logic [7:0]  data;
    logic [15:1] therm;
    logic [3:0]  bin;
    logic        ref_cell;
    logic        rst_n;
    int          cycle;
    real         phase;

    // Release reset after the first edge
    initial begin
        rst_n = 1'b0;
        cycle = 0;
        data  = 8'd0;
        #0.2 rst_n = 1'b1;
    end

    // Toggle every cell, then play a ramp and a coherent sine, one code per cycle
    // The toggling cycles time each cell's data against its group clock, at trim code 0 and then 15.
    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (cycle >= SINE_START) begin
            phase = 2.0 * 3.14159265358979 * SINE_BIN * (cycle - SINE_START) / SINE_SAMPLES;
            data <= #0.05 8'($rtoi(127.5 + 127.5 * $sin(phase) + 0.5));
        end else if (cycle >= RAMP_START) begin
            data <= #0.05 8'(RAMP_FIRST + cycle - RAMP_START);
        end else if (cycle >= TOGGLE_START && cycle < TOGGLE_STOP) begin
            data <= #0.05 (cycle % 2) ? 8'd255 : 8'd0;
        end else begin
            data <= #0.05 8'(HOLD_CODE);
        end
    end

    sulvane_frontend frontend (
        .clk, .rst_n, .data, .cal_enable(1'b0), .cal_group(5'd0), .therm, .bin, .ref_cell
    );

    // Toggle MSB0 with T1 until the ramp
    // MSB0 rests at 0 outside calibration, so the bench copies T1 into it while every cell toggles. T1 is 0 from
    // the end of the toggling until ramp code 16, so the hand-over at COPY_STOP is seamless. A record that does not
    // toggle sets COPY_STOP to 0 and keeps MSB0 at rest.
    wire ref_data = (cycle < COPY_STOP) ? therm[1] : ref_cell;

    // Move the cell data on each edge of the launch flip-flop
    // The deck toggles one kit flip-flop on the falling clock edge, so its edges carry the corner's own
    // clock-to-output delay of the front end's falling-edge rank.
    always @(launch) cells <= {ref_data, bin, therm};
endmodule
