* delay_100mv: 100 mV overdrive after a held 100 mV of the opposite sign
.param od=100m
.include delay_step.inc
.end
