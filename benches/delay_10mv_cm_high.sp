* delay_10mv_cm_high: 10 mV overdrive after a held 100 mV of the opposite sign, common mode 0.1 V
.param od=10m cm=0.1
.include delay_step.inc
.end
