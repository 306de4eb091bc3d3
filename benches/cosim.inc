* host clock and enable, 1 ns edges through the host's output resistance
vclks clks 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clks clk 100
ren ens en 100
cclk clk 0 5f $ clock gate pin and wire
cen en 0 20f $ flop clear pins and wire

.include benches/sequencer.inc

* analog part of the channel, driven by the sequencer through its cells' output resistance
.subckt channel_cosim in out ibias seq_bias_on seq_csa_rst seq_csa_clear seq_boost vdd vss
rbias seq_bias_on bias_on 3k $ dfrtp_1 output
rrst seq_csa_rst csa_rst 2.5k $ clkinv_1 output, 2.4k low and 2.6k high at tt
rclear seq_csa_clear csa_clear 2.5k $ clkinv_1 output
rboost seq_boost boost 3k $ dfrtp_1 output
xfront in out ibias bias_on csa_rst csa_clear boost vdd vss front
cwl bias_on vss 10f $ wire load
.ends

.include analog/shaper.spice
.include analog/front.spice
