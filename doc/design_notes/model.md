# Model design notes

## Static sampler moved DC codes

Cause: the first model took the sampler's error as a static cubic of the input level, fitted to
the held values of the 2.49 MHz sine. At ss_cold most of that error came with the input's rate,
so the cubic and a gain of 0.988 applied to DC inputs too. The model bench at ss_cold gave INL
1.97 LSB and codes 2 to 3 LSB off the transistors', which convert DC exactly (run lead/model_1).

Fix: the error is a polynomial in the first and second derivatives of the input at the sampling
instant, which every record supplies (slope and curvature of sar_adc_model), so it vanishes for a
DC input. The second derivative carries the part in phase with the sine. Refitted from the block
runs of lead/model_1 without simulating again (a scratch run, not kept), the model at ss_cold gave
48.4 dB, in line with the
sampler's -48.9 dBc third harmonic, and the same form after the repair of the sampler gives the
figures of lead/model_2.

## Long ramps ran out of memory

Cause: the comparator waited for its decision in a fork that the falling reset could end, and
Icarus kept the memory of every disabled fork, about 28 kB a conversion. A ramp of 200 hits a
code grew to 12 GB, and the kernel stopped it at ff_hot in lead/model_2, while the model-long run
was going on beside it.

Fix: the decision is scheduled by a delayed assignment that carries the evaluation's number, and
a decision due after reset has fallen is dropped. A ramp of 20,000 conversions then held 8 MB
against 558 MB, with the same codes, and logic_sim gave the same counts. ff_hot was run again
(lead/model_2_ff_hot, 16 minutes).

## DNL of one draw moved with the noise seed

Cause: with 80 hits a code the worst DNL of mismatch draw 1 at tt read 0.48, 0.36 and 0.34 LSB for
noise seeds 1 to 3. Comparator noise spreads each transition over a few ramp steps, and the count
noise adds to the worst code.

Fix: 200 hits a code in the model bench, 512 in make model-long.
