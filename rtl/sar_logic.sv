// Conversion control of the SAR ADC. A conversion takes 14 clock cycles and every
// register acts on the falling clock edge: four cycles of tracking with sample high,
// then ten bit cycles in which the comparator decision of the rising edge before is
// stored into the trial register and the next trial bit is set. The finished code is
// copied into the clock-gated data register, with valid high for one cycle.
// Reset leaves sample low, so the bootstrap capacitors are charged, and the first
// falling edge after reset starts a full tracking phase that raises no valid.

module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       decision,
    output logic       sample,
    output logic [9:0] trial,
    output logic [9:0] trial_b,
    output logic [9:0] data,
    output logic       valid
);

    localparam logic [3:0] LastCycle = 4'd13;
    localparam logic [3:0] EndOfConversion = 4'd12;
    localparam logic [3:0] EndOfTracking = 4'd2;

    logic       clock_n;
    logic       data_clock;
    logic [3:0] cycle;
    logic [3:0] next_cycle;
    logic       converting;
    logic       data_enable;

    assign clock_n = ~clk;
    assign next_cycle = (cycle == LastCycle) ? 4'd0 : cycle + 4'd1;
    assign trial_b = ~trial;

    // cycle count
    always_ff @(posedge clock_n or negedge rst_n) begin
        if (!rst_n) cycle <= EndOfConversion - 4'd1;
        else cycle <= next_cycle;
    end

    // tracking and conversion flags
    always_ff @(posedge clock_n or negedge rst_n) begin
        if (!rst_n) begin
            sample <= 1'b0;
            converting <= 1'b0;
            valid <= 1'b0;
        end else begin
            valid <= (next_cycle == EndOfConversion) && converting;
            if (next_cycle == EndOfConversion) begin
                sample <= 1'b1;
                converting <= 1'b0;
            end else if (next_cycle == EndOfTracking) begin
                sample <= 1'b0;
                converting <= 1'b1;
            end
        end
    end

    // successive approximation
    // Edge k (3 to 12) keeps or clears bit 12 - k and sets bit 11 - k as the next trial.
    always_ff @(posedge clock_n or negedge rst_n) begin
        if (!rst_n) begin
            trial <= '0;
        end else if (next_cycle == EndOfTracking) begin
            trial <= 10'b10_0000_0000;
        end else if (converting && next_cycle > EndOfTracking && next_cycle <= EndOfConversion) begin
            for (int bit_index = 0; bit_index < 10; bit_index++) begin
                if (bit_index == 4'd12 - next_cycle) trial[bit_index] <= decision;
                if (bit_index == 4'd11 - next_cycle) trial[bit_index] <= 1'b1;
            end
        end else begin
            trial <= '0;
        end
    end

    // data register
    // The kit's latch-based gate passes only the falling clock edge that ends a conversion,
    // so the ten data flip-flops switch once in 14 cycles.
    assign data_enable = converting && (next_cycle == EndOfConversion);

    sg13g2_lgcp_1 data_clock_gate (
        .GCLK(data_clock),
        .CLK (clock_n),
        .GATE(data_enable)
    );

    always_ff @(posedge data_clock or negedge rst_n) begin
        if (!rst_n) data <= '0;
        else data <= {trial[9:1], decision};
    end

endmodule
