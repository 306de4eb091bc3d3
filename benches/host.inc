* host side of the channel: supply, bias current, detector and load
vsupply vdds 0 {vdd}
rsupply vdds vdd 0.3 $ supply line and bond wire
vhost vddh 0 {vdd}

* bias current through a mirror, so the pin sees a real compliance
ihost hb 0 10u
xhostd hb hb vddh vddh sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
xhosto ibias_h hb vddh vddh sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
vibias ibias_h ibias 0

* detector: leakage set by ileak and held over temperature, capacitance apart
.param cdet=10p
vdet det 0 5
vdetm det detk 0
ddet in detk ddet
.model ddet d(is={max(ileak, 1e-21)} n=1 eg=0 xti=0 cjo=0)
cdet in 0 {cdet}

* charge enters through an ammeter
vq qn in 0
cout out 0 2p
