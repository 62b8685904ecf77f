// Records of the model: one code a conversion for a list of inputs, a ramp or a coherent sine
`timescale 1ns / 1ps

module model_records;

    localparam real Period = 1000.0 / 70.0;
    localparam real Pi = 3.14159265358979;

    logic       clk;
    logic       rst_n;
    real        vinp;
    real        vinn;
    real        slope;
    real        curvature;
    logic [9:0] data;
    logic       valid;
    logic       decision;

    string  record;
    string  output_path;
    string  input_path;
    integer output_file;
    integer conversions;
    integer recorded;
    integer tracked;
    real    vref;
    real    low;
    real    high;
    real    amplitude;
    integer cycles;
    real    inputs [$];

    sar_adc_model converter (.*);

    initial begin
        clk = 1'b0;
        forever #(Period / 2.0) clk = ~clk;
    end

    // differential input of conversion k, and its first and second derivatives in V/s and V/s^2,
    // conversions being 14 periods apart
    function automatic real difference(input integer k);
        if (record == "ramp") return low + (high - low) * k / (conversions - 1);
        if (record == "sine") return amplitude * $sin(2.0 * Pi * cycles * k / conversions);
        return inputs[k];
    endfunction

    function automatic real rate(input integer k);
        if (record == "ramp") return (high - low) / (conversions - 1) / (14.0 * Period * 1.0e-9);
        if (record == "sine")
            return amplitude * 2.0 * Pi * cycles / (conversions * 14.0 * Period * 1.0e-9)
                * $cos(2.0 * Pi * cycles * k / conversions);
        return 0.0;
    endfunction

    function automatic real bend(input integer k);
        real angular;
        if (record != "sine") return 0.0;
        angular = 2.0 * Pi * cycles / (conversions * 14.0 * Period * 1.0e-9);
        return -angular ** 2 * difference(k);
    endfunction

    initial begin
        integer input_file;
        real value;

        vref = model_parameters::lookup("vref_v");
        if (!$value$plusargs("record=%s", record)) $fatal(1, "model_records: no +record=codes|ramp|sine");
        if (!$value$plusargs("output=%s", output_path)) $fatal(1, "model_records: no +output=FILE");
        if (record == "codes") begin
            if (!$value$plusargs("inputs=%s", input_path)) $fatal(1, "model_records: no +inputs=FILE");
            input_file = $fopen(input_path, "r");
            if (input_file == 0) $fatal(1, "model_records: cannot open %s", input_path);
            while ($fscanf(input_file, "%f\n", value) == 1) inputs.push_back(value);
            $fclose(input_file);
            conversions = inputs.size();
        end else if (record == "ramp") begin
            if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "model_records: no +conversions=N");
            if (!$value$plusargs("low=%f", low) || !$value$plusargs("high=%f", high))
                $fatal(1, "model_records: no +low=V and +high=V");
        end else if (record == "sine") begin
            if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "model_records: no +conversions=N");
            if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_records: no +cycles=N");
            if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_records: no +amplitude=V");
        end else begin
            $fatal(1, "model_records: unknown record %s", record);
        end
        if (conversions < 1) $fatal(1, "model_records: no conversions");

        output_file = $fopen(output_path, "w");
        if (output_file == 0) $fatal(1, "model_records: cannot write %s", output_path);
        recorded = 0;
        tracked = 0;
        vinp = vref / 2.0;
        vinn = vref / 2.0;
        slope = 0.0;
        curvature = 0.0;
        rst_n = 1'b0;
        #(3.2 * Period) rst_n = 1'b1;
    end

    // Conversion k is tracked while sample is high, and its code comes with the k-th valid.
    always @(posedge converter.sample) begin
        if (tracked < conversions) begin
            vinp = vref / 2.0 + difference(tracked) / 2.0;
            vinn = vref / 2.0 - difference(tracked) / 2.0;
            slope = rate(tracked);
            curvature = bend(tracked);
        end
        tracked = tracked + 1;
    end

    always @(posedge valid) begin
        $fdisplay(output_file, "%0d", data);
        recorded = recorded + 1;
        if (recorded == conversions) begin
            $fclose(output_file);
            $finish;
        end
    end

endmodule
