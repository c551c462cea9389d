// Record of the macro model
`timescale 1ns/1ps
module model_record;
    localparam int GROUPS = 17;
    localparam int LATENCY = 3;          // data register, slot register, falling-edge launch
    localparam real PERIOD_NS = 1.0;
    localparam int MAX_CODES = 65536;

    logic             clk = 1'b0;
    logic             rst_n = 1'b0;
    logic [7:0]       data = 8'd0;
    logic [15:1]      therm;
    logic [3:0]       bin;
    logic             ref_cell;
    logic [16:0][3:0] trim;
    real              out;
    int               codes [MAX_CODES];
    int               count, points, file, status, group, code, line;
    string            parameters_path, trim_path, data_path, record_path, text, word;

    sulvane_frontend frontend (.clk, .rst_n, .data, .cal_enable(1'b0), .cal_group(5'd0), .therm, .bin, .ref_cell);

    sulvane_dac_model #(.UPDATE_NS(0.0)) model (.clk, .therm, .bin, .ref_cell, .trim, .pd_en(1'b0), .pd_reset(1'b1),
                                                .pd_swap(1'b0), .pd_binary(1'b0), .pd_lead(), .out);

    always #(PERIOD_NS / 2) clk = ~clk;

    // Read the inputs
    initial begin
        bit seen [GROUPS];
        string extra;

        if (!$value$plusargs("parameters=%s", parameters_path)) $fatal(1, "model_record: no +parameters= file");
        if (!$value$plusargs("trim=%s", trim_path)) $fatal(1, "model_record: no +trim= file");
        if (!$value$plusargs("data=%s", data_path)) $fatal(1, "model_record: no +data= file");
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "model_record: no +record= file");
        if (!$value$plusargs("points=%d", points) || points < 1) $fatal(1, "model_record: no +points= above 0");
        model.load(parameters_path);

        // Take one trim code a group, as lines of group and code
        foreach (seen[index]) seen[index] = 0;
        file = $fopen(trim_path, "r");
        if (file == 0) $fatal(1, "model_record: can't open %s", trim_path);
        line = 0;
        while ($fgets(text, file) > 0) begin
            line++;
            if ($sscanf(text, "%s", word) < 1) continue;
            status = $sscanf(text, "%d %d %s", group, code, extra);
            if (status != 2 || group < 0 || group >= GROUPS || code < 0 || code > 15 || seen[group])
                $fatal(1, "model_record: %s line %0d is not a new 'group code'", trim_path, line);
            trim[group] = 4'(code);
            seen[group] = 1;
        end
        $fclose(file);
        foreach (seen[index])
            if (!seen[index]) $fatal(1, "model_record: %s has no code for group %0d", trim_path, index);

        // Take the data codes, one a line
        file = $fopen(data_path, "r");
        if (file == 0) $fatal(1, "model_record: can't open %s", data_path);
        count = 0;
        line = 0;
        while ($fgets(text, file) > 0) begin
            line++;
            if ($sscanf(text, "%s", word) < 1) continue;
            status = $sscanf(text, "%d %s", code, extra);
            if (status != 1 || code < 0 || code > 255 || count == MAX_CODES)
                $fatal(1, "model_record: %s line %0d is not a code from 0 to 255", data_path, line);
            codes[count++] = code;
        end
        $fclose(file);
        if (count == 0) $fatal(1, "model_record: %s holds no codes", data_path);
    end

    // Play the codes twice over
    initial begin
        #(PERIOD_NS / 4) rst_n = 1'b1;
        wait (count > 0);
        for (int index = 0; index < 2 * count + LATENCY; index++) begin
            @(posedge clk);
            data <= 8'(codes[index % count]);
        end
    end

    // Write the second pass
    // Each cycle's points are taken just after the edge that starts it, once the model has scheduled that edge's
    // steps; no later edge moves the output before the cycle ends, as every instant lies after its edge.
    initial begin
        real edge_ns;
        logic [19:0] expected;

        wait (count > 0);
        repeat (count + LATENCY + 1) @(posedge clk);
        file = $fopen(record_path, "w");
        if (file == 0) $fatal(1, "model_record: can't write %s", record_path);
        for (int cycle = 0; cycle < count; cycle++) begin
            edge_ns = $realtime;
            #0.001;
            for (int slot = 1; slot <= 15; slot++) expected[slot - 1] = (codes[cycle] >> 4) >= slot;
            expected[19:15] = {1'b0, 4'(codes[cycle])};
            if (model.taken !== expected) $fatal(1, "model_record: cycle %0d holds no code %0d", cycle, codes[cycle]);
            for (int point = 0; point < points; point++)
                $fwrite(file, "%.9e\n", model.output_at((edge_ns + point * PERIOD_NS / points) * 1.0e-9));
            @(posedge clk);
        end
        $fclose(file);
        $display("model_record: %0d codes at %0d points a period", count, points);
        $finish;
    end
endmodule
