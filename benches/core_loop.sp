core_loop: csa core alone, loop gain at rest and in compression by Tian's method
.param rfb=1g idc=0

* supply and bias lines as the bias block makes them
vdd vdd 0 {vdd}
ibn vdd vbn 2u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp 0 2u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
vpd pd 0 0
vpdb pdb 0 {vdd}
vrst rst 0 0
vclear clear 0 0

* detector capacitance, and the shaper's input: 2 kohm into 10 pF at a virtual ground
cdet in 0 10p
rshaper out sh 2k
cshaper sh 0 10p

xcsa in out fb rst clear vbn vbp pd pdb vdd 0 csa_core

* loop break between the output and the feedback capacitor
vi fb out dc 0 ac 0
ii 0 out dc 0 ac 0

* operating point: a large resistor closes the dc loop at rest; with 1 Mohm and 0.65 uA into the input
* the output sits 0.65 V under its rest, well into compression
rop in fb {rfb}
iop 0 in dc {idc}

.control
set wr_singlescale
set wr_vecnames
op
let out_rest = v(out)
echo out_rest = $&out_rest

* the sweeps start at 1 Hz, below the miller pole and the corner of rop with the feedback capacitance,
* where the loop still reads as negative feedback
alter vi ac = 1
alter ii ac = 0
ac dec 20 1 1g
let vx1 = v(out)
let vy1 = v(fb)
let iv1 = i(vi)
set first = $curplot
alter vi ac = 0
alter ii ac = 1
ac dec 20 1 1g
let vx2 = v(out)
let vy2 = v(fb)
let iv2 = i(vi)
let vx1 = {$first}.vx1
let vy1 = {$first}.vy1
let iv1 = {$first}.iv1
wrdata tian_rest.txt vx1 vy1 iv1 vx2 vy2 iv2
destroy all
alterparam rfb = 1meg
alterparam idc = 0.65u
reset
op
let out_comp = v(out)
echo out_comp = $&out_comp
alter vi ac = 1
alter ii ac = 0
ac dec 20 1 1g
let vx1 = v(out)
let vy1 = v(fb)
let iv1 = i(vi)
set first = $curplot
alter vi ac = 0
alter ii ac = 1
ac dec 20 1 1g
let vx2 = v(out)
let vy2 = v(fb)
let iv2 = i(vi)
let vx1 = {$first}.vx1
let vy1 = {$first}.vy1
let iv1 = {$first}.iv1
wrdata tian_comp.txt vx1 vy1 iv1 vx2 vy2 iv2
destroy all
.endc
.end
