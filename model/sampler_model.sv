// Bootstrapped bottom-plate sampler of both sides, held as sample falls
`timescale 1ns / 1ps

module sampler_model
    import model_parameters::*;
(
    input  logic sample,
    input  real  vinp,
    input  real  vinn,
    output real  held_p,
    output real  held_n
);

    localparam real Boltzmann = 1.380649e-23;

    real gain;
    real offset;
    real a2;
    real a3;
    real kt_over_c;
    integer noise_seed;

    initial begin
        real total;

        gain = lookup("sampler_gain");
        offset = lookup("sampler_offset_v");
        a2 = lookup("sampler_a2_per_v");
        a3 = lookup("sampler_a3_per_v2");
        total = lookup("cap_dummy");
        for (int bit_index = 0; bit_index < 10; bit_index++)
            total += lookup($sformatf("cap_%0d", bit_index));
        kt_over_c = (option("noise", 1) != 0) ? $sqrt(Boltzmann * lookup("temp_k") / total) : 0.0;
        noise_seed = option("noise_seed", 1) * 2 + 1;
        held_p = 0.0;
        held_n = 0.0;
    end

    // vs = offset + gain (v + a2 v^2 + a3 v^3) on the difference, common mode passed
    always @(negedge sample) begin
        real difference;
        real common;
        real sampled;

        difference = vinp - vinn;
        common = (vinp + vinn) / 2.0;
        sampled = offset + gain * (difference + a2 * difference ** 2 + a3 * difference ** 3);
        held_p = common + sampled / 2.0 + kt_over_c * $dist_normal(noise_seed, 0, NormalScale) / real'(NormalScale);
        held_n = common - sampled / 2.0 + kt_over_c * $dist_normal(noise_seed, 0, NormalScale) / real'(NormalScale);
    end

endmodule
