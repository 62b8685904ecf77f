# pins toward their neighbours: the DAC and comparator below, the microcontroller above
set below {decision sample}
set above {rst_n valid}
for {set bit 9} {$bit >= 0} {incr bit -1} {
    lappend below trial\[$bit\] trial_b\[$bit\]
    lappend above data\[$bit\]
}
set_io_pin_constraint -pin_names $below -region bottom:*
set_io_pin_constraint -pin_names $above -region top:*
set_io_pin_constraint -pin_names clk -region left:*
