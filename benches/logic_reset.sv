// Reset of sar_logic from an unknown start, with the clock running and stopped low or high
`timescale 1ns / 1ps

module logic_reset;

    localparam real HalfPeriod = 7.143;
    localparam int Width = 44;
    localparam int ConvertingCycles = 3 * 14;

    // running, stopped low, stopped high
    logic clk [0:2];
    logic rst_n [0:2];
    logic [9:0] data [0:2];
    logic valid [0:2];
    logic decision [0:2];
    real vinp;
    real vinn;
    logic [Width - 1:0] outputs [0:2];

    sar_adc_model running (
        .clk(clk[0]), .rst_n(rst_n[0]), .vinp, .vinn, .slope(0.0), .curvature(0.0), .data(data[0]), .valid(valid[0]), .decision(decision[0])
    );

    sar_adc_model stopped_low (
        .clk(clk[1]), .rst_n(rst_n[1]), .vinp, .vinn, .slope(0.0), .curvature(0.0), .data(data[1]), .valid(valid[1]), .decision(decision[1])
    );

    sar_adc_model stopped_high (
        .clk(clk[2]), .rst_n(rst_n[2]), .vinp, .vinn, .slope(0.0), .curvature(0.0), .data(data[2]), .valid(valid[2]), .decision(decision[2])
    );

    // every output of the logic and of the model top
    assign outputs[0] = {running.logic_core.sample, running.logic_core.trial, running.logic_core.trial_b,
                         running.logic_core.data, running.logic_core.valid, data[0], valid[0], decision[0]};
    assign outputs[1] = {stopped_low.logic_core.sample, stopped_low.logic_core.trial, stopped_low.logic_core.trial_b,
                         stopped_low.logic_core.data, stopped_low.logic_core.valid, data[1], valid[1], decision[1]};
    assign outputs[2] = {stopped_high.logic_core.sample, stopped_high.logic_core.trial, stopped_high.logic_core.trial_b,
                         stopped_high.logic_core.data, stopped_high.logic_core.valid, data[2], valid[2], decision[2]};

    integer unknown_start [0:2];
    integer unknown_outputs;
    integer checks;
    integer started;
    bit clocks_on;

    function automatic integer unknown_bits(input logic [Width - 1:0] bits);
        integer count;
        count = 0;
        for (int index = 0; index < Width; index++)
            if (bits[index] !== 1'b0 && bits[index] !== 1'b1) count++;
        return count;
    endfunction

    task automatic check(input integer instance_index, input string moment);
        integer count;
        count = unknown_bits(outputs[instance_index]);
        if (count > 0)
            $display("instance %0d %s at %0.3f ns: %0d unknown bits in %b", instance_index, moment,
                     $realtime, count, outputs[instance_index]);
        unknown_outputs += count;
        checks++;
    endtask

    task automatic check_all(input string moment);
        for (int index = 0; index < 3; index++) check(index, moment);
    endtask

    // clocks
    // The running clock toggles from the start. The other two hold their level until
    // clocks_on and then toggle in step with it.
    initial begin
        clk[0] = 1'b0;
        clk[1] = 1'b0;
        clk[2] = 1'b1;
        forever begin
            #(HalfPeriod);
            clk[0] = ~clk[0];
            if (clocks_on) begin
                clk[1] = clk[0];
                clk[2] = clk[0];
            end
        end
    end

    // one check 1 ns after every clock edge once the clocks run
    always @(clk[0]) begin
        if (clocks_on && checks >= 0) begin
            #1;
            check_all("after an edge");
        end
    end

    initial begin
        vinp = 0.6;
        vinn = 0.4;
        unknown_outputs = 0;
        checks = -1;
        clocks_on = 0;
        for (int index = 0; index < 3; index++) rst_n[index] = 1'b1;

        // three cycles without reset, so that the registers have had edges and stay unknown
        #(6.0 * HalfPeriod + 2.0);
        for (int index = 0; index < 3; index++) unknown_start[index] = unknown_bits(outputs[index]);

        // reset asserted between edges, with the first clock running
        checks = 0;
        for (int index = 0; index < 3; index++) rst_n[index] = 1'b0;
        #0.1;
        check_all("as reset is asserted");
        repeat (6) begin
            @(clk[0]);
            #1;
            check_all("in reset");
        end

        // release 3 ns after a rising edge, the stopped clocks still stopped
        @(posedge clk[0]);
        #3;
        for (int index = 0; index < 3; index++) rst_n[index] = 1'b1;
        #0.1;
        check_all("as reset is released");
        #2;
        check_all("after release");

        // Start the stopped clocks in step with the running one, from the level that each holds.
        if (clk[0] !== 1'b1) $fatal(1, "logic_reset: expected the running clock high");
        @(negedge clk[0]);
        clk[1] = 1'b0;
        clocks_on = 1;
        repeat (2 * ConvertingCycles) @(clk[0]);
        #2;
        clocks_on = 0;

        $display("unknown bits before reset: %0d, %0d and %0d", unknown_start[0], unknown_start[1], unknown_start[2]);
        $display("checks = %0d", checks);
        started = 0;
        for (int index = 0; index < 3; index++) if (unknown_start[index] > 0) started++;
        $display("unknown_start = %0d", started);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
