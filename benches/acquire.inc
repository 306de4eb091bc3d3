* channel held in acquisition: the sequencer's static levels through its output resistance
vlbias lbias 0 {vdd}
vlrst lrst 0 0
vlbst lbst 0 0
rlbias lbias bias_on 1k
rlrst lrst csa_rst 1k
rlbst lbst boost 1k
.include analog/shaper.spice
.include analog/front.spice
xdut in out ibias bias_on csa_rst 0 boost vdd 0 front
