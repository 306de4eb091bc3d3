shaper_tb: transfer, linearity, current and noise of the shaper

* bias lines as the bias block makes them
vdd vdd 0 {vdd}
ibn vdd vbn 2u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibp vbp 0 2u
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* csa output: 1.2 V at rest, a downward step with a 60 ns edge, through its output resistance
.param rest=1.2 small=0.01 large=0.95
vin src 0 dc {rest} ac 1 pwl(0 {rest} 3u {rest} 3.06u {rest-small} 12u {rest-small} 12.06u {rest-large} 30u {rest-large})
rsrc src in 1k
xshaper in out 0 vbn vbp vdd vdd 0 shaper
cload out 0 2p

.control
set wr_singlescale
set wr_vecnames
let small=0.01
let large=0.95
tran 2n 20u

* baselines and supply current before the first step
meas tran base_v find v(out) at=2.9u
meas tran base1_v find v(xshaper.o1) at=2.9u
meas tran base2_v find v(xshaper.o2) at=2.9u
meas tran idd avg i(vdd) from=1u to=2.9u
let idd_ua=-idd*1e6
echo idd_ua = $&idd_ua

* small step
meas tran peak max v(out) from=3u to=11u
meas tran tpeak max_at v(out) from=3u to=11u
let gain=(peak-base_v)/small
let tp_us=(tpeak-3.03u)*1e6
echo gain = $&gain
echo tp_us = $&tp_us

* large step, from the level the small step left
meas tran rest2 find v(out) at=11.9u
meas tran peak2 max v(out) from=12u to=20u
meas tran top1 max v(xshaper.o1) from=12u to=20u
meas tran low2 min v(xshaper.o2) from=12u to=20u
let swing_v=peak2-rest2
let large_gain=swing_v/(large-small)
let linearity=large_gain/gain
echo swing_v = $&swing_v
echo linearity = $&linearity
let headroom_v=v(vdd)[0]-peak2
echo headroom_v = $&headroom_v

* output noise, white and flicker, 10 Hz to 100 MHz
noise v(out) vin dec 20 10 100meg 1
setplot noise1
wrdata noise.txt all
setplot noise2
let noise_out_uv=onoise_total*1e6
let noise_in_uv=noise_out_uv/tran1.gain
echo noise_out_uv = $&noise_out_uv
echo noise_in_uv = $&noise_in_uv
.endc
.end
