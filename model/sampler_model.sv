// Bootstrapped bottom-plate sampler of both sides, held as sample falls
`timescale 1ns / 1ps

module sampler_model
    import model_parameters::*;
(
    input  logic sample,
    input  real  vinp,
    input  real  vinn,
    input  real  slope,
    input  real  curvature,
    output real  held_p,
    output real  held_n
);

    localparam real Boltzmann = 1.380649e-23;

    real level;
    real rate_scale;
    real offset;
    real r1;
    real r2;
    real r3;
    real c1;
    real c1r1;
    real c1r2;
    real kt_over_c;
    integer noise_seed;

    initial begin
        real total;

        level = lookup("sampler_level_v");
        rate_scale = lookup("sampler_rate_v_per_s");
        offset = lookup("sampler_offset_v");
        r1 = lookup("sampler_r1_v");
        r2 = lookup("sampler_r2_v");
        r3 = lookup("sampler_r3_v");
        c1 = lookup("sampler_c1_v");
        c1r1 = lookup("sampler_c1r1_v");
        c1r2 = lookup("sampler_c1r2_v");
        total = lookup("cap_dummy");
        for (int bit_index = 0; bit_index < 10; bit_index++)
            total += lookup($sformatf("cap_%0d", bit_index));
        kt_over_c = (option("noise", 1) != 0) ? $sqrt(Boltzmann * lookup("temp_k") / total) : 0.0;
        noise_seed = option("noise_seed", 1) * 2 + 1;
        held_p = 0.0;
        held_n = 0.0;
    end

    // The switches carry the tracking current C dv/dt, so the held difference departs from the input
    // by terms that each hold one of its derivatives (slope in V/s, curvature in V/s^2) and vanish
    // for a DC input. With y = slope / rate_scale and z = curvature level / rate_scale^2, both of
    // unit peak on the full-scale sine that gave the coefficients:
    // vs = v + offset + r1 y + r2 y^2 + r3 y^3 + z (c1 + c1r1 y + c1r2 y^2). The common mode is passed.
    always @(negedge sample) begin
        real difference;
        real common;
        real sampled;
        real y;
        real z;

        difference = vinp - vinn;
        common = (vinp + vinn) / 2.0;
        y = slope / rate_scale;
        z = curvature * level / rate_scale ** 2;
        sampled = difference + offset + r1 * y + r2 * y ** 2 + r3 * y ** 3 + z * (c1 + c1r1 * y + c1r2 * y ** 2);
        held_p = common + sampled / 2.0 + kt_over_c * $dist_normal(noise_seed, 0, NormalScale) / real'(NormalScale);
        held_n = common - sampled / 2.0 + kt_over_c * $dist_normal(noise_seed, 0, NormalScale) / real'(NormalScale);
    end

endmodule
