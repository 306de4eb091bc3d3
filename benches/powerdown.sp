powerdown: supply current with en low and the clock running
.param ileak=1n
.include benches/host.inc
.include benches/logic.inc

* the sequencer is kit cells here, so its current counts; the default reltol reads the mean 10 %
* (tt) to 25 % (fast_hot) lower than this one
.option reltol=1e-4 klu
vens ens 0 0
.control
set wr_singlescale
set wr_vecnames
op
let idet = i(vdetm)*1e9
echo idet_na = $&idet
tran 2n 10u
wrdata powerdown.txt v(vdd) i(vsupply)
.endc
.end
