* delay_10mv: 10 mV overdrive after a held 100 mV of the opposite sign
.param od=10m cm=0
.include delay_step.inc
.end
