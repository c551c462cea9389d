// Sulvane macro model
`timescale 1ns/1fs
module sulvane_dac_model #(
    parameter real UPDATE_NS = 0.03125   // refresh step of out, none at 0; output_at() is exact at any instant
) (
    input  logic             clk,
    input  logic [15:1]      therm,
    input  logic [3:0]       bin,
    input  logic             ref_cell,
    input  logic [16:0][3:0] trim,
    input  logic             pd_en,
    input  logic             pd_reset,
    input  logic             pd_swap,
    input  logic             pd_binary,
    output logic             pd_lead,
    output real              out
);
    localparam int GROUPS = 17;
    localparam int CELLS = 20;
    localparam int CODES = 16;
    localparam int MSB0_CELL = 19;
    localparam int MSB0_GROUP = 16;
    localparam int BINARY_GROUP = 15;
    localparam int QUEUE = 256;

    // Parameters from the file
    real load_ohm, capacitance;
    real current [CELLS];
    real rise [GROUPS][CODES];
    real fall [GROUPS][CODES];
    bit  rise_known [GROUPS][CODES];
    bit  fall_known [GROUPS][CODES];
    real flip_thermometer, flip_binary;
    bit  loaded = 1'b0;

    // Output state
    // level is the differential current after the steps applied so far; the output heads for level * load_ohm.
    real level, settled_from, settled_at;
    logic [CELLS-1:0] taken = '0;

    // Steps not yet reached, in time order
    real step_time [QUEUE];
    real step_size [QUEUE];
    int  pending = 0;

    // Detector integrator
    real skew_sum;
    int  counted = 0;
    real skew_mean;

    function automatic int group_of(input int unit);
        if (unit < 15)              return unit;
        else if (unit < MSB0_CELL) return BINARY_GROUP;
        else                        return MSB0_GROUP;
    endfunction

    function automatic string cell_name(input int unit);
        if (unit < 15)              return $sformatf("t%0d", unit + 1);
        else if (unit < MSB0_CELL) return $sformatf("b%0d", unit - 15);
        else                        return "m0";
    endfunction

    function automatic string group_name(input int group);
        if (group < 15)                 return $sformatf("t%0d", group + 1);
        else if (group == BINARY_GROUP) return "b";
        else                            return "m0";
    endfunction

    // Read the parameter file
    // Every item but the instants is required once, and a garbled or repeated line stops the run. An instant must
    // lie after its clock edge, since the record reads each cycle before the next edge is taken.
    task automatic load(input string path);
        int    file, number, status, group, code, unit, fields;
        string line, keyword, name, extra;
        real   value;
        bit    seen_load, seen_capacitance, seen_thermometer, seen_binary;
        bit    seen_current [CELLS];

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "sulvane_dac_model: can't open %s", path);
        seen_load = 0;
        seen_capacitance = 0;
        seen_thermometer = 0;
        seen_binary = 0;
        foreach (seen_current[index]) seen_current[index] = 0;
        foreach (rise_known[index, code_index]) begin
            rise_known[index][code_index] = 0;
            fall_known[index][code_index] = 0;
        end

        number = 0;
        while ($fgets(line, file) > 0) begin
            number++;

            // Drop the comment and skip a blank line
            for (int index = 0; index < line.len(); index++)
                if (line[index] == "#") begin
                    if (index == 0) line = "";
                    else            line = line.substr(0, index - 1);
                    break;
                end
            if ($sscanf(line, "%s", keyword) < 1) continue;

            if (keyword == "load_ohm" || keyword == "capacitance_ff") begin
                fields = $sscanf(line, "%s %f %s", keyword, value, extra);
                if (fields != 2 || value <= 0.0) $fatal(1, "sulvane_dac_model: %s line %0d garbled", path, number);
                if (keyword == "load_ohm") begin
                    if (seen_load) $fatal(1, "sulvane_dac_model: %s line %0d repeats load_ohm", path, number);
                    load_ohm = value;
                    seen_load = 1;
                end else begin
                    if (seen_capacitance)
                        $fatal(1, "sulvane_dac_model: %s line %0d repeats capacitance_ff", path, number);
                    capacitance = value * 1.0e-15;
                    seen_capacitance = 1;
                end
            end else if (keyword == "current") begin
                fields = $sscanf(line, "%s %s %f %s", keyword, name, value, extra);
                unit = -1;
                for (int index = 0; index < CELLS; index++) if (name == cell_name(index)) unit = index;
                if (fields != 3 || unit < 0 || value <= 0.0)
                    $fatal(1, "sulvane_dac_model: %s line %0d garbled", path, number);
                if (seen_current[unit])
                    $fatal(1, "sulvane_dac_model: %s line %0d repeats cell %s", path, number, name);
                current[unit] = value * 1.0e-6;
                seen_current[unit] = 1;
            end else if (keyword == "rise" || keyword == "fall") begin
                fields = $sscanf(line, "%s %s %d %f %s", keyword, name, code, value, extra);
                group = -1;
                for (int index = 0; index < GROUPS; index++) if (name == group_name(index)) group = index;
                if (fields != 4 || group < 0 || code < 0 || code >= CODES || value <= 0.0)
                    $fatal(1, "sulvane_dac_model: %s line %0d garbled", path, number);
                if (keyword == "rise") begin
                    if (rise_known[group][code])
                        $fatal(1, "sulvane_dac_model: %s line %0d repeats rise %s %0d", path, number, name, code);
                    rise[group][code] = value * 1.0e-12;
                    rise_known[group][code] = 1;
                end else begin
                    if (fall_known[group][code])
                        $fatal(1, "sulvane_dac_model: %s line %0d repeats fall %s %0d", path, number, name, code);
                    fall[group][code] = value * 1.0e-12;
                    fall_known[group][code] = 1;
                end
            end else if (keyword == "flip") begin
                fields = $sscanf(line, "%s %s %f %s", keyword, name, value, extra);
                if (fields != 3 || (name != "thermometer" && name != "binary"))
                    $fatal(1, "sulvane_dac_model: %s line %0d garbled", path, number);
                if (name == "thermometer") begin
                    if (seen_thermometer)
                        $fatal(1, "sulvane_dac_model: %s line %0d repeats flip thermometer", path, number);
                    flip_thermometer = value * 1.0e-12;
                    seen_thermometer = 1;
                end else begin
                    if (seen_binary) $fatal(1, "sulvane_dac_model: %s line %0d repeats flip binary", path, number);
                    flip_binary = value * 1.0e-12;
                    seen_binary = 1;
                end
            end else begin
                $fatal(1, "sulvane_dac_model: %s line %0d has no item %s", path, number, keyword);
            end
        end
        $fclose(file);

        // Check that every required item came
        if (!seen_load) $fatal(1, "sulvane_dac_model: %s has no load_ohm", path);
        if (!seen_capacitance) $fatal(1, "sulvane_dac_model: %s has no capacitance_ff", path);
        if (!seen_thermometer) $fatal(1, "sulvane_dac_model: %s has no flip thermometer", path);
        if (!seen_binary) $fatal(1, "sulvane_dac_model: %s has no flip binary", path);
        foreach (seen_current[index])
            if (!seen_current[index]) $fatal(1, "sulvane_dac_model: %s has no current %s", path, cell_name(index));

        // Start settled with every cell off
        level = 0.0;
        for (int index = 0; index < MSB0_CELL; index++) level -= current[index];
        settled_from = level * load_ohm;
        settled_at = $realtime * 1.0e-9;
        taken = '0;
        pending = 0;
        loaded = 1'b1;
    endtask

    // Instant of a cell's transition at its group's present code
    function automatic real switching_instant(input int unit, input bit rising);
        int group = group_of(unit);
        int code = trim[group];
        if (rising && !rise_known[group][code])
            $fatal(1, "sulvane_dac_model: no rise instant for group %s at code %0d", group_name(group), code);
        if (!rising && !fall_known[group][code])
            $fatal(1, "sulvane_dac_model: no fall instant for group %s at code %0d", group_name(group), code);
        return rising ? rise[group][code] : fall[group][code];
    endfunction

    // Apply every step due by time (seconds)
    // Between steps each output is one pole, R = load_ohm and C = capacitance, so the difference relaxes towards
    // level * load_ohm as exp(-t / RC) and is solved exactly at each step.
    function automatic real output_at(input real time_s);
        real tau = load_ohm * capacitance;
        while (pending > 0 && step_time[0] <= time_s) begin
            settled_from = level * load_ohm + (settled_from - level * load_ohm)
                           * $exp(-(step_time[0] - settled_at) / tau);
            settled_at = step_time[0];
            level += step_size[0];
            for (int index = 1; index < pending; index++) begin
                step_time[index - 1] = step_time[index];
                step_size[index - 1] = step_size[index];
            end
            pending--;
        end
        if (time_s < settled_at) $fatal(1, "sulvane_dac_model: output asked at %g s, before the last step", time_s);
        return level * load_ohm + (settled_from - level * load_ohm) * $exp(-(time_s - settled_at) / tau);
    endfunction

    function automatic void schedule(input real time_s, input real size);
        int slot;
        if (pending == QUEUE) $fatal(1, "sulvane_dac_model: more than %0d steps pending", QUEUE);
        slot = pending;
        while (slot > 0 && step_time[slot - 1] > time_s) begin
            step_time[slot] = step_time[slot - 1];
            step_size[slot] = step_size[slot - 1];
            slot--;
        end
        step_time[slot] = time_s;
        step_size[slot] = size;
        pending++;
    endfunction

    // Take the cell data on the clock edge
    // A cell whose data is 1 holds gate_n high, so its current flows through outn and raises v(outp) - v(outn).
    always @(posedge clk) begin
        logic [CELLS-1:0] data;
        real edge_s, when, weight, weighted, reference;
        bit  group_switches, group_rising, group_falling;

        if (!loaded) $fatal(1, "sulvane_dac_model: clock edge before load()");
        edge_s = $realtime * 1.0e-9;
        void'(output_at(edge_s));
        data = {ref_cell, bin, therm};
        weight = 0.0;
        weighted = 0.0;
        group_rising = 0;
        group_falling = 0;
        for (int unit = 0; unit < CELLS; unit++)
            if (data[unit] != taken[unit]) begin
                when = switching_instant(unit, data[unit]);
                if (unit != MSB0_CELL) begin
                    schedule(edge_s + when, data[unit] ? 2.0 * current[unit] : -2.0 * current[unit]);
                    weight += current[unit];
                    weighted += current[unit] * when;
                    if (data[unit]) group_rising = 1;
                    else            group_falling = 1;
                end else begin
                    reference = when;
                end
            end

        // Time the output against the replica
        // The detector takes the current-weighted mean instant of the converting cells that switch with MSB0, less
        // MSB0's instant, from rising steps while pd_swap is low and falling ones while it is high.
        group_switches = weight > 0.0 && group_rising != group_falling;
        if (!pd_en || pd_reset) begin
            counted = 0;
            skew_sum = 0.0;
        end else if (group_switches && data[MSB0_CELL] != taken[MSB0_CELL] && group_rising == !pd_swap) begin
            skew_sum += weighted / weight - reference;
            counted++;
            skew_mean = skew_sum / counted;
        end
        taken = data;
    end

    // Decide lead or lag
    // The readout rests at lag while reset and before the first counted edge.
    always_comb
        pd_lead = pd_en && !pd_reset && counted > 0 && skew_mean < (pd_binary ? flip_binary : flip_thermometer);

    // Refresh out
    initial begin
        out = 0.0;
        wait (loaded && UPDATE_NS > 0.0);
        forever begin
            out = output_at($realtime * 1.0e-9);
            #(UPDATE_NS);
        end
    end
endmodule
