* delay_100mv: 100 mV overdrive after a held 100 mV of the opposite sign
.param od=100m cm=0
.include delay_step.inc
.end
