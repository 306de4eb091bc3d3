seq_model: the sequencer rtl waking the verilog-a channel, en dropped in every phase and the clock stopped in a boost
.param vdd=1.8

* supply, bias and detector
vsupply vdds 0 {vdd}
rsupply vdds vdd 0.3 $ supply line and bond wire
ibias 0 ibias 10u
idet 0 in 1n
cdet in 0 10p
cout out 0 2p

* clock held low from 63.02 to 66.02 us, in the boost of the last wake-up
vclkp clkp 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
vwindow window 0 pwl(0 1 63.02u 1 63.021u 0 66.02u 0 66.021u 1)
bclks clks 0 v=v(clkp)*v(window)

* en dropped in the clear, in the reset after it, in the boost, in the settling and once ready,
* then raised for the last time until the end
vens ens 0 pwl(0 0
+ 1.02u 0 1.021u {vdd} 2.52u {vdd} 2.521u 0
+ 3.52u 0 3.521u {vdd} 7.52u {vdd} 7.521u 0
+ 8.52u 0 8.521u {vdd} 17.52u {vdd} 17.521u 0
+ 18.52u 0 18.521u {vdd} 33.52u {vdd} 33.521u 0
+ 34.52u 0 34.521u {vdd} 54.52u {vdd} 54.521u 0
+ 55.52u 0 55.521u {vdd})

* host clock and enable through the host's output resistance
rclk clks clk 100
ren ens en 100
cclk clk 0 5f $ clock gate pin and wire
cen en 0 20f $ flop clear pins and wire

.include $ROOT/benches/sequencer.inc

* channel model, driven through the sequencer cells' output resistance
rbias seq_bias_on bias_on 3k
rrst seq_csa_rst csa_rst 2.5k
rclear seq_csa_clear csa_clear 2.5k
rboost seq_boost boost 3k
cwl bias_on 0 10f $ wire load
nchannel in out ibias bias_on csa_rst csa_clear boost vdd 0 channel
.model channel rappel_channel

.save v(out) v(clk) v(en) v(bias_on) v(csa_rst) v(csa_clear) v(boost) v(ready)
.control
pre_osdi $ROOT/build/seq/rappel_channel.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n 107u 0 20n
wrdata seq_model.txt v(out) v(clk) v(en) v(bias_on) v(csa_rst) v(csa_clear) v(boost) v(ready)
.endc
.end
