// Real-number model of the converter around the unchanged RTL of sar_logic. The input is held on
// the sample's falling edge, each array turns its trial bits into charge on its top plate, and the
// comparator judges the two top plates at every rising edge outside sampling, its decision held by
// the SR latch for the logic's falling edge. The block figures come from the parameter file.
`timescale 1ns / 1ps

module sar_adc_model
    import model_parameters::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  real        vinp,
    input  real        vinn,
    input  real        slope,
    input  real        curvature,
    output logic [9:0] data,
    output logic       valid,
    output logic       decision
);

    logic       sample;
    logic [9:0] trial;
    logic [9:0] trial_b;
    logic       reset_b;
    logic       outp;
    logic       outn;
    logic       decision_b;
    real        held_p;
    real        held_n;
    real        top_p;
    real        top_n;
    real        reset_delay;
    real        release_delay;

    // phase generator
    initial begin
        reset_delay = lookup("reset_delay_s") * 1e9;
        release_delay = lookup("release_delay_s") * 1e9;
        reset_b = 1'b0;
    end

    always @(posedge clk) if (!sample) reset_b <= #(reset_delay) 1'b1;
    always @(negedge clk) reset_b <= #(release_delay) 1'b0;

    sampler_model sampler (
        .sample, .vinp, .vinn, .slope, .curvature, .held_p, .held_n
    );

    cdac_model #(.Side(0)) array_p (
        .sample, .rst_n, .bits(trial), .bd(1'b0), .held(held_p), .evaluate(reset_b), .top(top_p)
    );

    cdac_model #(.Side(1)) array_n (
        .sample, .rst_n, .bits(trial_b), .bd(1'b1), .held(held_n), .evaluate(reset_b), .top(top_n)
    );

    // top_n above top_p means the input is above the trial level
    comparator_model comparator (
        .inp(top_n), .inn(top_p), .reset_b, .outp, .outn
    );

    sr_latch_model latch (
        .inp(outn), .inn(outp), .q(decision), .qb(decision_b)
    );

    sar_logic logic_core (
        .clk, .rst_n, .decision, .sample, .trial, .trial_b, .data, .valid
    );

endmodule
