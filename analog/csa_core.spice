* charge-sensitive amplifier: folded cascode with the compressing feedback capacitor
.subckt csa_core in out fb rst clear vbn vbp pd pdb vdd vss

* input device
xmin fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 m=45 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 400 uA in moderate inversion; lvt keeps vin high enough for the 2 pC swing

* folding sink and its reference
xmsk fold nskf vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 m=20 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 460 uA, wide for a low vdsat so 2 pC stays above the floor
xmskd nsk nsk vss vss sky130_fd_pr__nfet_01v8 w=8.7 l=2 ad=2.52 as=2.52 pd=17.9 ps=17.9 $ 1/23 of the sink at 20 uA
xmskr nsk vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=10 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 20 uA copy of the 2 uA line
xmskpd nsk pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down gate

* output load
xmld out npl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 60 uA; no cascode, so the rest point can sit within 0.2 V of vdd
xmldd npl npl vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=2 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ local diode at 8 uA keeps the big gate off the bias line
xmldr npl vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ 8 uA
xmldpd npl pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down gate
xmnc out vnc fold vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 m=4 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ nmos cascode, wide for a low vdsat

* cascode bias
xmvnd vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=6 ad=0.61 as=0.61 pd=4.42 ps=4.42 $ long diode puts the fold node near 0.35 V, where the sink stays saturated
xmvnr vnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 10 uA keeps the diode's noise low, as the input device's drain conductance passes cascode gate noise
xmvnpd vnc pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down gate

* sink bias filter, bypassed during reset so the wake-up is not slowed
* the resistor is a device held below threshold, near a gigaohm, so the filter corners below 100 Hz;
* without it the mirror ratio brings the reference noise up 23 times into the fold node. the load and
* cascode gates are left on their diodes: held by capacitors their drain coupling cost 5x of loop gain
xmfn nsk vss nskf nsk sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ own well on nsk avoids the body effect
xcfn nskf vss vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=18 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 15 pF, with the sink gate 18 pF
xmfnb nsk rst nskf vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bypass

* feedback capacitor
xmcf fb in fb vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=13 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 10 pF of gate oxide; its inversion compresses the gain
xcf in fb sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ with the overlaps sets cf0 near 0.2 pF

* reset switch
xmrn in rst out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, little injection
xmrp in rstb out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ passes the rail; its junction clamps in near vdd
xmri rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ local inverter
xmrin rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ local inverter

* wire load
cwo out vss 20f $ wire load to shaper and followers
.ends
