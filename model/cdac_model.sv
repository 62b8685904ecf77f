// One binary capacitor array: charge on the floating top plate from the bottom plates
`timescale 1ns / 1ps

module cdac_model
    import model_parameters::*;
#(
    parameter int Side = 0
) (
    input  logic       sample,
    input  logic       rst_n,
    input  logic [9:0] bits,
    input  logic       bd,
    input  real        held,
    input  logic       evaluate,
    output real        top
);

    // index 10 is the dummy unit
    real capacitance [0:10];
    real tau [0:10];
    real delay [0:10];
    real level [0:10];
    real step [0:10];
    real switched [0:10];
    real total;
    real vref;
    real vcm;
    real sequence_delay;

    initial begin
        integer seed;
        integer units;
        real unit;
        real sigma;
        real drawn;

        seed = option("mismatch_seed", -1);
        unit = lookup("unit_cap_f");
        sigma = 0.01 / $sqrt(lookup("unit_area_um2"));
        seed = seed * 2 + 1 + Side;
        total = lookup("top_parasitic_f");
        for (int index = 0; index <= 10; index++) begin
            string name;
            string settling;

            // the dummy settles with bit 0, whose driver it shares in size
            name = $sformatf("%0d", index);
            settling = name;
            if (index == 10) begin
                name = "dummy";
                settling = "0";
            end
            capacitance[index] = lookup({"cap_", name});
            tau[index] = lookup({"settle_tau_s_", settling}) * 1e9;
            delay[index] = lookup({"settle_delay_s_", settling}) * 1e9;

            // each capacitor of n units is drawn as the sum of n unit draws
            if (option("mismatch_seed", -1) >= 0) begin
                units = integer'(lookup({"units_", name}));
                drawn = 0.0;
                for (int count = 0; count < units; count++)
                    drawn += unit * (1.0 + sigma * $dist_normal(seed, 0, NormalScale) / real'(NormalScale));
                capacitance[index] += drawn - units * unit;
            end
            total += capacitance[index];
            level[index] = 0.0;
            step[index] = 0.0;
            switched[index] = 0.0;
        end
        vref = lookup("vref_v");
        // the differential comparator does not see the common level, so vref / 2 stands in for vcm
        vcm = vref / 2.0;
        sequence_delay = lookup("sequence_s") * 1e9;
        top = vcm;
    end

    function automatic real driven(input int index);
        if (index == 10) return bd ? vref : 0.0;
        return bits[index] ? vref : 0.0;
    endfunction

    // settled level less the part of each bit's last step still to come
    function automatic real value_at(input real moment);
        real value;
        value = vcm;
        for (int index = 0; index <= 10; index++) begin
            real lag;
            value += capacitance[index] * (level[index] - held) / total;
            lag = moment - switched[index] - delay[index];
            value -= step[index] * ((lag <= 0.0) ? 1.0 : $exp(-lag / tau[index]));
        end
        return value;
    endfunction

    // end of sampling: every bottom plate leaves the input for its first trial level
    always @(negedge sample) begin
        #0.001;
        for (int index = 0; index <= 10; index++) begin
            level[index] = driven(index);
            step[index] = capacitance[index] * (level[index] - held) / total;
            switched[index] = $realtime + sequence_delay - delay[index];
        end
    end

    // trial bits during conversion
    always @(bits) begin
        if (!sample && rst_n) begin
            for (int index = 0; index < 10; index++) begin
                if (driven(index) != level[index]) begin
                    step[index] = capacitance[index] * (driven(index) - level[index]) / total;
                    level[index] = driven(index);
                    switched[index] = $realtime;
                end
            end
        end
    end

    // tracking and reset hold the top plate at vcm with the bottom plates on the input
    always @(posedge sample or negedge rst_n) begin
        for (int index = 0; index <= 10; index++) begin
            level[index] = held;
            step[index] = 0.0;
        end
    end

    always @(posedge evaluate) top = value_at($realtime);

endmodule
