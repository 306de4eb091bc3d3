* bias distribution with power-down gates
.subckt bias ibias bias_on vbn vbp pd pdb vdd vss

* power-down levels
xmi1p pd bias_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmi1n pd bias_on vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ inverter
xmi2p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmi2n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ inverter

* input diode
xmsw ibias pdb vbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ series switch, drops under 10 mV at 10 uA
xmd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ five units of the 2 uA line
xmdpd vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down gate

* pmos line
xmpn vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=5 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ 10 uA, so the line slews in well under 1 us
xmpd vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 m=5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ five units of the 2 uA pmos line
xmppd vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down gate

* wire load
cwn vbn vss 50f $ wire load, line runs to every block
cwp vbp vss 50f $ wire load, line runs to every block
.ends
