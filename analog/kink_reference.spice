* rest-point reference for the csa output
.subckt kink_reference vref vbn pd vdd vss
xmr vref vg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 ad=2.61 as=2.61 pd=18.6 ps=18.6 $ 1/100 of the input device at its current density
xrk vref vg vss sky130_fd_pr__res_high_po w=0.35 l=24 $ 20 kohm lifts vref above the replica gate by the rest offset
xms vg vbn vss vss sky130_fd_pr__nfet_01v8 w=3.4 l=2 ad=1 as=1 pd=7.6 ps=7.6 $ 1.9 uA, the fixed part of the offset current

* threshold term
* a device at a fixed fraction of vdd adds current where the nfet threshold is low, so the rest sits
* nearer inversion at the slow corner, where the capacitor turns on late, and further at the fast one
xmv vg vdiv vss vss sky130_fd_pr__nfet_01v8 w=1.07 l=4 ad=0.31 as=0.31 pd=2.76 ps=2.76 $ about 1.3 uA at tt
xrd1 divtop vdiv vss sky130_fd_pr__res_high_po w=0.35 l=300 $ divider, about 0.42 vdd
xmdsw divtop pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ power-down switch; the divider draws 4 uA
xrd2 vdiv vss vss sky130_fd_pr__res_high_po w=0.35 l=217 $ divider
cw vref vss 10f $ wire load
.ends
