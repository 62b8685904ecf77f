// Morphing comparator: active-low outputs, decision time growing as the input shrinks
`timescale 1ns / 1ps

module comparator_model
    import model_parameters::*;
(
    input  real  inp,
    input  real  inn,
    input  logic reset_b,
    output logic outp,
    output logic outn
);

    real threshold;
    real noise;
    real t1mv;
    real tau;
    integer noise_seed;
    integer evaluation;
    // evaluations that reset ended before a decision; the logic reads a late 1 from the
    // falling clock edge on, release_delay earlier, so it sees more late decisions than this
    integer cut_short;
    integer decision_due;
    logic decided;
    logic decision_sign;
    real difference;
    real decision_time;

    initial begin
        threshold = lookup("comparator_threshold_v");
        noise = (option("noise", 1) != 0) ? lookup("comparator_noise_v") : 0.0;
        t1mv = lookup("decision_t1mv_s") * 1e9;
        tau = lookup("decision_tau_s") * 1e9;
        noise_seed = option("noise_seed", 1) * 2 + 2;
        evaluation = 0;
        decision_due = 0;
        decided = 1'b1;
        cut_short = 0;
        outp = 1'b1;
        outn = 1'b1;
    end

    // Both outputs fall below the latch threshold as the amplifier phase starts, and the losing
    // side returns high once the decision is made, t1mv + tau ln(1 mV / |v|) later. An evaluation
    // cut short by reset leaves both low until then.
    always @(posedge reset_b) begin
        evaluation = evaluation + 1;
        decided = 1'b0;
        outp = 1'b0;
        outn = 1'b0;

        // the arrays update their top plates at the same edge
        #0.001;
        difference = inp - inn - threshold + noise * $dist_normal(noise_seed, 0, NormalScale) / real'(NormalScale);
        decision_time = t1mv + tau * $ln(1.0e-3 / (($abs(difference) > 1.0e-12) ? $abs(difference) : 1.0e-12));
        if (decision_time < 0.002) decision_time = 0.002;
        decision_sign = difference > 0.0;
        decision_due <= #(decision_time - 0.001) evaluation;
    end

    // a decision due after reset has fallen belongs to an evaluation that was cut short
    always @(decision_due) begin
        if (reset_b && decision_due == evaluation) begin
            decided = 1'b1;
            if (decision_sign) outp = 1'b1;
            else outn = 1'b1;
        end
    end

    always @(negedge reset_b) begin
        if (!decided) cut_short = cut_short + 1;
        decided = 1'b1;
        outp = 1'b1;
        outn = 1'b1;
    end

endmodule
