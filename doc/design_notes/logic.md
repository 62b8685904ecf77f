# Logic design notes

We simulate sar_logic in Icarus inside the real-number model (model/sar_adc_model.sv), so that the
RTL converts real inputs through the sampler, both arrays, the comparator and the SR latch. Two
testbenches do this, and measure/logic_sim.py compiles and runs both (`make logic-sim`, or the bench
logic_sim in signoff/sar_adc.toml). No process corner reaches them, so the bench has no corners.

## Self-checking testbench

benches/logic_sim.sv clocks the model at 14.286 ns, which is the 70 MHz period on the model's 1 ps
grid, and applies a new input 1 ns after each falling edge that starts tracking. Its reference is
its own successive approximation over the trial levels (T - 512) LSB, with LSB = 2 vref / 1024.
Whenever no decision is late, the reference must also equal floor(Vdiff / LSB) + 512 clipped to 0
and 1023. The testbench reads the parameter file through the model's reader and stops if the file is not
ideal (a sampler with no offset or distortion terms, comparator threshold 0, binary capacitors with
a one-unit dummy) or if the run has noise or mismatch.

| Check | Rule |
|---|---|
| Code | data at valid equals the reference |
| valid | high for the cycle after falling edge 12 of every complete conversion, that is from edge 15 after reset and every 14 edges after it, and low at every other rising edge |
| Timing of valid and data | valid moves only at a falling edge, and data only at the edge that raises valid |
| Reset | valid low and data 0 at every rising edge in reset |
| Late decisions | decisions read late and decisions cut short agree with the reference in every conversion |

The first twelve inputs sit at both ends of the range and just beyond it (-768.3, -512.5, -511.6,
-510.4, -256.5, -0.5, 0.5, 255.5, 510.5, 511.5, 512.5 and 768.3 LSB). Of the rest, 85% are drawn
uniformly over the range and 15% beyond it, up to 1.5 full scales either way, so over-range inputs
must give 0 and 1023 without wrapping. An input within 0.05 LSB of a trial level that the comparator
decides in time is drawn again, and so is one whose decision time falls within 50 ps of a deadline,
so rounding cannot move a code. Each run also asserts rst_n a few times mid-conversion, at random
points, and the conversion cut short is not counted.

| Run | Parameter file | Conversions | Seed | Resets |
|---|---|---|---|---|
| ideal | tests/cases/logic_ideal_parameters.txt | 2000 | 1 | 4 |
| late | tests/cases/logic_late_parameters.txt | 500 | 2 | 2 |

## Late decisions

Both comparator outputs sit below the NAND threshold during the amplifier phase, so a decision that
has not come by the falling edge leaves q = qb = 1, and the logic keeps the bit (review item R11).
The model's decision time is t1mv + tau ln(1 mV / |v|) from reset_b rising, which is reset_delay
after the rising edge, so a decision is read late once that time exceeds half a period less
reset_delay (6.843 ns). With the figures of the model bench at tt (t1mv 2.31 ns, tau 0.58 ns,
run lead/model_1) this needs |v| below about 0.4 uV at the comparator, 2e-4 LSB, so late decisions
are too rare in the model's own records to check the rule. The late run therefore uses its own file,
equal to the ideal one but for decision_t1mv_s = 6.4 ns and decision_tau_s = 0.5 ns. The
comparator sees the input difference scaled by the array capacitance over the array plus the
top-plate parasitic (0.927), which gives these windows around each trial level:

| Window | At the comparator | At the input |
|---|---|---|
| Read late at the falling edge | below 0.412 mV | 0.228 LSB |
| Also cut short by reset_b falling | below 0.226 mV | 0.125 LSB |

Three quarters of the late run's inputs are placed within 1.6 windows of a trial level of a random
bit, and the reference keeps the bit for every decision inside the window. The testbench counts a
decision as read late when the latch shows q = qb = 1 at the falling edge of a bit cycle, compares
that count and the comparator's own count of evaluations cut short with the reference in every conversion, and fails
if the run has no late decision. The last run read 250 decisions late, 161 of them also cut short,
and 118 codes differ from the ideal floor because of them.

Note that the comparator's counter (cut_short) counts only decisions cut short by reset_b, which
falls release_delay (0.3 ns) after the falling edge. A decision in between is read as 1 by the logic
but not counted, which is why the testbench takes its late_decisions figure from the latch.

## Reset test

benches/logic_reset.sv runs three copies of the model. One clock runs from the start, one is
stopped low and one stopped high. Every register starts unknown, rst_n stays high for three cycles
and is then asserted between edges, held for about three cycles and released 3 ns after a rising
edge.
The stopped clocks start only after the release, and all three then run for 42 cycles. At 93
moments (as reset is asserted, 1 ns after every edge in reset, at and 2 ns after the release, and
1 ns after every edge afterwards) the testbench counts the bits of every output of sar_logic and of
the model top (44 bits a copy) that are x or z, 279 checks in all. The runner rejects the result unless every copy had
unknown outputs before reset, which shows that the test starts from an unknown state.

Icarus takes the else branch of an if on x, so an RTL simulation can show known values that gates
would not. The test shows that reset sets every output, not that the netlist does.

## Planted fault

tests/faults/early_valid.patch drops `&& converting` from the next value of valid. Reset leaves the
cycle count one short of the end of a conversion, so with the patch the first falling edge after
every reset raises valid with no conversion behind it. The testbench reports one failure for each
reset, 8 in all (run fault_early_valid_2), against none without the patch (run 2). The [[fault]]
early_valid in signoff/sar_adc.toml and test_planted_fault_is_caught run the same check.

We also ran scratch copies with other slips, none of which is committed:

| Change | Result |
|---|---|
| data takes trial, whose bit 0 still holds the trial 1 | 1302 failures |
| decision stored into the bit above the one on trial | 2567 failures |
| latch holding its last state with both inputs low, the rule before R11 | 376 failures, no late decision read |
| sample left out of the reset | 29 unknown outputs |

## Run times

| Run | Seconds |
|---|---|
| Compiling both testbenches | 0.1 |
| ideal, 2000 conversions | 2.4 to 3.5, 7.0 on a loaded machine |
| late, 500 conversions | 0.8 |
| Reset test | 0.1 |
| `signoff sim signoff/sar_adc.toml logic_sim --corner tt` | 5.1 to 6.3 |

The runs are under /work/runs/logic on the design machine.

## Testbench errors met

The testbench first took the cycle count after falling edge e as (e + 10) mod 14, so it expected
valid one edge late and reported 5970 failures on the unchanged RTL. The first edge after reset
moves the count from 11 to 12, so the count after edge e is (e + 11) mod 14.

The reset test first printed unknown_start = 1 although all three copies started unknown, because
a sum of three comparisons is one bit wide. It now counts in an integer.
