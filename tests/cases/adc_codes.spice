* adc_codes test inputs: eight code centres, alternating between the ends of the range
.param code1=21 code2=1002 code3=130 code4=893 code5=260 code6=765 code7=402 code8=611
