shaper_loop: loop gain of each shaper stage by Tian's method
* each stage's opamp input sits behind a gate resistor (xrg1..3); a floating current across it is the
* Norton form of the series voltage injection, and a current into the x node is the shunt injection

* bias lines as the bias block makes them
vdd vdd 0 {vdd}
ibn vdd vbn 2u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp 0 2u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* csa output at rest, through its output resistance, and the pad load
vin src 0 1.2
rsrc src in 1k
xshaper in out 0 vbn vbp vdd vdd 0 shaper
cload out 0 2p

* injection sources
iv1 xshaper.x1 xshaper.g1 dc 0 ac 0
ii1 0 xshaper.x1 dc 0 ac 0
iv2 xshaper.x2 xshaper.g2 dc 0 ac 0
ii2 0 xshaper.x2 dc 0 ac 0
iv3 xshaper.x3 xshaper.g3 dc 0 ac 0
ii3 0 xshaper.x3 dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

* the gate resistor is read from the first sweep at 1 Hz, where the opamp input draws nothing. the
* formula divides by it at loop gains of 1e4 and more, so a dc reading with its voltage coefficient will not do.

* stage 1
alter iv1 acmag=1
ac dec 20 1 1g
let rg=real(v(xshaper.g1)[0]-v(xshaper.x1)[0])
let vv=v(xshaper.x1)/rg+1
let iv=-(vv-v(xshaper.g1)/rg)/rg
alter iv1 acmag=0
alter ii1 acmag=1
ac dec 20 1 1g
let vi=v(xshaper.x1)
let ii=1-(vi-v(xshaper.g1))/ac1.rg
alter ii1 acmag=0
let loop=-1/(1-1/(2*(ac1.iv*vi-ac1.vv*ii)+ac1.vv+ii))
wrdata loop_stage1.txt loop

* stage 2
alter iv2 acmag=1
ac dec 20 1 1g
let rg=real(v(xshaper.g2)[0]-v(xshaper.x2)[0])
let vv=v(xshaper.x2)/rg+1
let iv=-(vv-v(xshaper.g2)/rg)/rg
alter iv2 acmag=0
alter ii2 acmag=1
ac dec 20 1 1g
let vi=v(xshaper.x2)
let ii=1-(vi-v(xshaper.g2))/ac3.rg
alter ii2 acmag=0
let loop=-1/(1-1/(2*(ac3.iv*vi-ac3.vv*ii)+ac3.vv+ii))
wrdata loop_stage2.txt loop

* stage 3
alter iv3 acmag=1
ac dec 20 1 1g
let rg=real(v(xshaper.g3)[0]-v(xshaper.x3)[0])
let vv=v(xshaper.x3)/rg+1
let iv=-(vv-v(xshaper.g3)/rg)/rg
alter iv3 acmag=0
alter ii3 acmag=1
ac dec 20 1 1g
let vi=v(xshaper.x3)
let ii=1-(vi-v(xshaper.g3))/ac5.rg
alter ii3 acmag=0
let loop=-1/(1-1/(2*(ac5.iv*vi-ac5.vv*ii)+ac5.vv+ii))
wrdata loop_stage3.txt loop
.endc
.end
