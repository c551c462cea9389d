// Power bench stimulus
`timescale 1ns/1ps
module power_stimulus #(
    parameter int SINE_SAMPLES = 64,
    parameter int SINE_BIN = 31
) (
    input  logic       clk,
    output logic [8:0] drive     // data[7:0] at 7:0, rst_n at 8
);
    logic [7:0] data;
    logic       rst_n;
    int         cycle;
    real        phase;

    initial begin
        rst_n = 1'b0;
        data  = 8'd128;
        cycle = 0;
    end

    // Release reset, then play the sine one code per cycle
    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (cycle == 1) rst_n <= #0.2 1'b1;
        phase = 2.0 * 3.14159265358979 * SINE_BIN * cycle / SINE_SAMPLES;
        data <= #0.2 8'($rtoi(127.5 + 127.5 * $sin(phase) + 0.5));
    end

    assign drive = {rst_n, data};
endmodule
