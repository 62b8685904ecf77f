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
    integer this_evaluation;
    real difference;
    real decision_time;

    initial begin
        threshold = lookup("comparator_threshold_v");
        noise = (option("noise", 1) != 0) ? lookup("comparator_noise_v") : 0.0;
        t1mv = lookup("decision_t1mv_s") * 1e9;
        tau = lookup("decision_tau_s") * 1e9;
        noise_seed = option("noise_seed", 1) * 2 + 2;
        evaluation = 0;
        cut_short = 0;
        outp = 1'b1;
        outn = 1'b1;
    end

    // Both outputs fall below the latch threshold as the amplifier phase starts, and the losing
    // side returns high once the decision is made, t1mv + tau ln(1 mV / |v|) later. An evaluation
    // cut short by reset leaves both low until then.
    always @(posedge reset_b) begin
        evaluation = evaluation + 1;
        this_evaluation = evaluation;
        outp = 1'b0;
        outn = 1'b0;

        // the arrays update their top plates at the same edge
        #0.001;
        difference = inp - inn - threshold + noise * $dist_normal(noise_seed, 0, NormalScale) / real'(NormalScale);
        decision_time = t1mv + tau * $ln(1.0e-3 / (($abs(difference) > 1.0e-12) ? $abs(difference) : 1.0e-12));
        if (decision_time < 0.002) decision_time = 0.002;
        fork : waiting
            #(decision_time - 0.001);
            @(negedge reset_b);
        join_any
        disable waiting;

        if (reset_b && evaluation == this_evaluation) begin
            if (difference > 0.0) outp = 1'b1;
            else outn = 1'b1;
        end else begin
            cut_short = cut_short + 1;
        end
    end

    always @(negedge reset_b) begin
        outp = 1'b1;
        outn = 1'b1;
    end

endmodule
