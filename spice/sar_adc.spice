* sar_adc: 10-bit 5 MS/s differential SAR ADC, top level
.subckt sar_adc vdd vss vref vinp vinn clk rst_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid

* references
Xbias vdd vss vref vcm vtail bias

* sampling front end
* The N array takes the inverted trial bits and its dummy sits at vref, the P dummy at vss,
* so every threshold falls on a whole LSB. Both arrays hold their top plates at vcm while rst_n is low.
* Each array holds half of the switch between the two top plates, so peer is the other top plate.
Xboot_p vdd vss vinp sample gate_p well_p bootstrap
Xboot_n vdd vss vinn sample gate_n well_n bootstrap
Xdac_p vdd vss vref vinp gate_p well_p vcm sample rst_n top_p top_n
+ trial9 trial8 trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0 vss cdac
Xdac_n vdd vss vref vinn gate_n well_n vcm sample rst_n top_n top_p
+ trial_b9 trial_b8 trial_b7 trial_b6 trial_b5 trial_b4 trial_b3 trial_b2 trial_b1 trial_b0 vdd cdac

* comparator and decision latch
* top_n above top_p means the input is above the trial level: outn falls and the latch gives decision = 1.
Xphase vdd vss clk sample vtail reset_b amplify amplify_b tail_gate phase_gen
Xcomp vdd vss top_n top_p outp outn reset_b amplify amplify_b tail_gate comparator
Xlatch vdd vss outn outp decision decision_b sr_latch

* conversion logic
* Vlogic only measures the logic's supply current; it carries no signal.
Vlogic vdd vdd_logic 0
Xlogic vdd_logic vss clk rst_n decision sample
+ trial9 trial8 trial7 trial6 trial5 trial4 trial3 trial2 trial1 trial0
+ trial_b9 trial_b8 trial_b7 trial_b6 trial_b5 trial_b4 trial_b3 trial_b2 trial_b1 trial_b0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 valid sar_logic
.ends sar_adc
