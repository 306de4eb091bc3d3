csa_loop: csa loop gain at rest and in compression
.param ileak=1n rfb=1g idc=0
.include benches/host.inc
.include analog/shaper.spice
vlbias lbias 0 {vdd}
rlbias lbias bias_on 1k
xbias ibias bias_on 0 vbn vbp pd pdb vdd 0 bias
xref vref vbn vdd 0 kink_reference
xkrum in csa_out vref 0 vbn vbp pd pdb vdd 0 krummenacher
xshp csa_out out vbn vbp vdd 0 shaper
xcsa in csa_out fb 0 0 vbn vbp pd pdb vdd 0 csa_core

* loop break between the amplifier output and its feedback capacitor
vi fb csa_out dc 0 ac 0
ii 0 csa_out dc 0 ac 0

* operating point: the krummenacher sets the rest, a bench resistor and current set compression
rop in fb {rfb}
iop 0 in dc {idc}

.control
set wr_singlescale
set wr_vecnames
op
let idet = i(vdetm)*1e9
echo idet_na = $&idet
alter vi ac = 1
alter ii ac = 0
ac dec 20 20k 1g
let vx1 = v(csa_out)
let vy1 = v(fb)
let iv1 = i(vi)
set first = $curplot
alter vi ac = 0
alter ii ac = 1
ac dec 20 20k 1g
let vx2 = v(csa_out)
let vy2 = v(fb)
let iv2 = i(vi)
let vx1 = {$first}.vx1
let vy1 = {$first}.vy1
let iv1 = {$first}.iv1
wrdata tian_rest.txt vx1 vy1 iv1 vx2 vy2 iv2
destroy all
alterparam rfb = 1meg
alterparam idc = 0.9u
reset
op
let idet = i(vdetm)*1e9
echo idet_na = $&idet
alter vi ac = 1
alter ii ac = 0
ac dec 20 20k 1g
let vx1 = v(csa_out)
let vy1 = v(fb)
let iv1 = i(vi)
set first = $curplot
alter vi ac = 0
alter ii ac = 1
ac dec 20 20k 1g
let vx2 = v(csa_out)
let vy2 = v(fb)
let iv2 = i(vi)
let vx1 = {$first}.vx1
let vy1 = {$first}.vy1
let iv1 = {$first}.iv1
wrdata tian_comp.txt vx1 vy1 iv1 vx2 vy2 iv2
destroy all
.endc
.end
