powerdown_entry: supply and bias-pin current after power-down is entered from acquisition
.param ileak=1n toff=2u
.include benches/host.inc

* the sequencer's levels switch together, as en low clears its flops, through its cells' output resistance
vlbias lbias 0 pwl(0 {vdd} {toff} {vdd} {toff+1n} 0)
vlrst lrst 0 pwl(0 0 {toff} 0 {toff+1n} {vdd})
vlclear lclear 0 pwl(0 0 {toff} 0 {toff+1n} {vdd})
vlbst lbst 0 0
rlbias lbias bias_on 3k
rlrst lrst csa_rst 2.5k
rlclear lclear csa_clear 2.5k
rlbst lbst boost 3k
.include analog/shaper.spice
.include analog/front.spice
xdut in out ibias bias_on csa_rst csa_clear boost vdd 0 front

* trapezoidal steps ring on the supply current once the front is quiet, and the default reltol reads
* the small remaining currents loosely
.option method=gear reltol=1e-4

.save v(vdd) i(vsupply) i(vibias) i(vdetm)
.control
set wr_singlescale
set wr_vecnames
tran 10n 1.05m 0 1u
let idet = i(vdetm)[0]*1e9
echo idet_na = $&idet
let itotal = i(vsupply) - i(vibias)
wrdata powerdown_entry.txt v(vdd) itotal
.endc
.end
