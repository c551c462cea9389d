// Sulvane calibration search
`timescale 1ns/1ps
module sulvane_calibration #(
    parameter int STARTUP_CYCLES = 16,  // detector start-up after pd_en, cal_clk cycles
    parameter int RESET_CYCLES   = 6,   // coupling settles while pd_reset is held after a group change
    parameter int CODE_RESET_CYCLES = 2, // integrator reset after a code step
    parameter int HALF_WINDOW    = 10,  // 100 clk cycles in each polarity
    parameter int READ_DELAY     = 3,   // past the two synchroniser stages
    parameter int FIRST_GROUP    = 1,
    parameter int LAST_GROUP     = 16,
    parameter bit REMOVE_OFFSET  = 1'b1,
    parameter int MAX_REPEATS    = 3,
    parameter int MAX_CONFIRMS   = 3
) (
    input  logic            cal_clk,
    input  logic            rst_n,
    input  logic            start,
    input  logic            pd_lead,
    output logic [16:0][3:0] trim,      // groups 1 to 16 at index 0 to 15 (16 is B), MSB0 at 16
    output logic            cal_enable,
    output logic [4:0]      cal_group,
    output logic            pd_en,
    output logic            pd_reset,
    output logic            pd_swap,
    output logic            pd_binary,
    output logic            cal_done,
    output logic            cal_error
);
    localparam logic [3:0] MID_CODE = 4'd8;
    localparam int MSB0 = 16;

    typedef enum logic [3:0] {
        IDLE, STARTUP, GROUP_BEGIN, HOLD_RESET, INTEGRATE_FIRST, INTEGRATE_SECOND, WAIT_READ, DECIDE,
        PASS_END, DONE
    } state_t;

    typedef enum logic [1:0] {FIRST_LOOK, STEPPING, CONFIRM_LEAD, CONFIRM_LAG} search_t;

    state_t      state;
    search_t     search;
    logic [7:0]  count;
    logic [7:0]  reset_length;
    logic [4:0]  group;
    logic        stepping_up;
    logic [3:0]  lead_code;
    logic [1:0]  confirms;
    logic        first_pass;
    logic [1:0]  repeats;
    logic [16:1] rail_high, rail_low;

    // Synchronise pd_lead
    logic [1:0] lead_sync;
    always_ff @(posedge cal_clk or negedge rst_n)
        if (!rst_n) lead_sync <= 2'b00;
        else        lead_sync <= {lead_sync[0], pd_lead};
    wire lead = lead_sync[1];

    // Find the lowest final code
    logic [3:0] lowest;
    always_comb begin
        lowest = 4'd15;
        for (int index = FIRST_GROUP; index <= LAST_GROUP; index++)
            if (trim[index - 1] < lowest) lowest = trim[index - 1];
    end
    wire [3:0] offset_move = (lowest > 4'd2) ? lowest - 4'd2 : 4'd0;
    wire [3:0] current = trim[group - 1];

    // Scale the detector's reference to B's step while B is measured
    // cal_group changes only while the detector is held in reset, so this decode never moves during a window.
    assign pd_binary = cal_enable && cal_group == 5'd16;

    // Run the search
    always_ff @(posedge cal_clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            search      <= FIRST_LOOK;
            count       <= '0;
            reset_length <= 8'(RESET_CYCLES);
            group       <= 5'(FIRST_GROUP);
            stepping_up <= 1'b0;
            lead_code   <= MID_CODE;
            confirms    <= '0;
            first_pass  <= 1'b1;
            repeats     <= '0;
            rail_high   <= '0;
            rail_low    <= '0;
            trim        <= {17{MID_CODE}};
            cal_enable  <= 1'b0;
            cal_group   <= '0;
            pd_en       <= 1'b0;
            pd_reset    <= 1'b1;
            pd_swap     <= 1'b0;
            cal_done    <= 1'b0;
            cal_error   <= 1'b0;
        end else begin
            case (state)
                IDLE: if (start) begin
                    trim       <= {17{MID_CODE}};
                    pd_en      <= 1'b1;
                    pd_reset   <= 1'b1;
                    cal_done   <= 1'b0;
                    cal_error  <= 1'b0;
                    first_pass <= 1'b1;
                    repeats    <= '0;
                    count      <= '0;
                    state      <= STARTUP;
                end

                STARTUP: begin
                    count <= count + 1'b1;
                    if (count == 8'(STARTUP_CYCLES - 1)) begin
                        group     <= 5'(FIRST_GROUP);
                        rail_high <= '0;
                        rail_low  <= '0;
                        state     <= GROUP_BEGIN;
                    end
                end

                // Start a group at mid-scale while the detector is reset
                GROUP_BEGIN: begin
                    cal_enable         <= 1'b1;
                    cal_group          <= group;
                    trim[group - 1]    <= MID_CODE;
                    search             <= FIRST_LOOK;
                    confirms           <= '0;
                    count              <= '0;
                    reset_length       <= 8'(RESET_CYCLES);
                    state              <= HOLD_RESET;
                end

                HOLD_RESET: begin
                    count <= count + 1'b1;
                    if (count == reset_length - 1'b1) begin
                        pd_reset <= 1'b0;
                        pd_swap  <= 1'b0;
                        count    <= '0;
                        state    <= INTEGRATE_FIRST;
                    end
                end

                // Integrate half the window in each polarity, with no reset between
                INTEGRATE_FIRST: begin
                    count <= count + 1'b1;
                    if (count == 8'(HALF_WINDOW - 1)) begin
                        pd_swap <= 1'b1;
                        count   <= '0;
                        state   <= INTEGRATE_SECOND;
                    end
                end

                INTEGRATE_SECOND: begin
                    count <= count + 1'b1;
                    if (count == 8'(HALF_WINDOW - 1)) begin
                        count <= '0;
                        state <= WAIT_READ;
                    end
                end

                WAIT_READ: begin
                    count <= count + 1'b1;
                    if (count == 8'(READ_DELAY - 1)) state <= DECIDE;
                end

                // Step the code; the final code is the last one that still reads lead
                DECIDE: begin
                    pd_reset     <= 1'b1;
                    pd_swap      <= 1'b0;
                    count        <= '0;
                    reset_length <= 8'(CODE_RESET_CYCLES);
                    state    <= HOLD_RESET;
                    case (search)
                        FIRST_LOOK, STEPPING: begin
                            if (search == FIRST_LOOK) stepping_up <= lead;
                            if (lead && (search == FIRST_LOOK || stepping_up)) begin
                                if (current == 4'd15) begin
                                    rail_high[group] <= 1'b1;
                                    state            <= PASS_END;
                                end else begin
                                    trim[group - 1] <= current + 1'b1;
                                    search          <= STEPPING;
                                end
                            end else if (!lead && (search == FIRST_LOOK || !stepping_up)) begin
                                if (current == 4'd0) begin
                                    rail_low[group] <= 1'b1;
                                    state           <= PASS_END;
                                end else begin
                                    trim[group - 1] <= current - 1'b1;
                                    search          <= STEPPING;
                                end
                            end else begin
                                lead_code       <= lead ? current : current - 1'b1;
                                trim[group - 1] <= lead ? current : current - 1'b1;
                                search          <= CONFIRM_LEAD;
                            end
                        end

                        // Take both codes at the flip once more
                        CONFIRM_LEAD: begin
                            if (lead) begin
                                trim[group - 1] <= lead_code + 1'b1;
                                search          <= CONFIRM_LAG;
                            end else if (confirms == 2'(MAX_CONFIRMS - 1)) begin
                                state <= PASS_END;
                            end else begin
                                confirms    <= confirms + 1'b1;
                                stepping_up <= 1'b0;
                                search      <= STEPPING;
                                if (lead_code == 4'd0) begin
                                    rail_low[group] <= 1'b1;
                                    state           <= PASS_END;
                                end else begin
                                    trim[group - 1] <= lead_code - 1'b1;
                                end
                            end
                        end

                        CONFIRM_LAG: begin
                            if (!lead || confirms == 2'(MAX_CONFIRMS - 1)) begin
                                trim[group - 1] <= lead_code;
                                state           <= PASS_END;
                            end else begin
                                confirms    <= confirms + 1'b1;
                                stepping_up <= 1'b1;
                                search      <= STEPPING;
                                if (lead_code == 4'd14) begin
                                    trim[group - 1]  <= 4'd15;
                                    rail_high[group] <= 1'b1;
                                    state            <= PASS_END;
                                end else begin
                                    trim[group - 1] <= lead_code + 4'd2;
                                end
                            end
                        end
                    endcase
                end

                // Go to the next group, or end the pass
                PASS_END: begin
                    pd_reset <= 1'b1;
                    if (group != 5'(LAST_GROUP)) begin
                        group <= group + 1'b1;
                        state <= GROUP_BEGIN;
                    end else if (first_pass && REMOVE_OFFSET) begin
                        trim[MSB0] <= (trim[MSB0] > offset_move) ? trim[MSB0] - offset_move : 4'd0;
                        first_pass <= 1'b0;
                        group      <= 5'(FIRST_GROUP);
                        rail_high  <= '0;
                        rail_low   <= '0;
                        state      <= GROUP_BEGIN;
                    end else if (rail_high != '0 || rail_low != '0) begin
                        if (repeats == 2'(MAX_REPEATS)) begin
                            cal_error <= 1'b1;
                            state     <= DONE;
                        end else begin
                            if (rail_high != '0) trim[MSB0] <= (trim[MSB0] == 4'd0) ? 4'd0 : trim[MSB0] - 1'b1;
                            else                 trim[MSB0] <= (trim[MSB0] == 4'd15) ? 4'd15 : trim[MSB0] + 1'b1;
                            repeats   <= repeats + 1'b1;
                            group     <= 5'(FIRST_GROUP);
                            rail_high <= '0;
                            rail_low  <= '0;
                            state     <= GROUP_BEGIN;
                        end
                    end else begin
                        state <= DONE;
                    end
                end

                DONE: begin
                    cal_enable <= 1'b0;
                    cal_group  <= '0;
                    pd_en      <= 1'b0;
                    pd_reset   <= 1'b1;
                    cal_done   <= 1'b1;
                    if (!start) state <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
endmodule
