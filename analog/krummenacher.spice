* krummenacher continuous reset with leakage compensation
.subckt krummenacher in out vref boost vbn vbp pd pdb vdd vss

* fixed part of the tail
xmrs1 vdd vbp nr1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three in series give about 12 nA from the 2 uA line
xmrs2 nr1 vbp nr2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
xmrs3 nr2 vbp nr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack
xmrd nr nr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=48 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 48 units, so one unit carries about 0.25 nA
xmt0a kt nr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fixed tail, two units
xmt0b kt nr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ fixed tail, two units
xmk0 k4 nr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half the fixed tail, taken from the slow node

* tail part that follows m4
xmt4a kt k4 m3s vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of m4
xmt4b kt k4 m3s vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of m4
xmtc ks vbn kt vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode puts the tail's drains near ck, as m4's, so the copies track m4 at every corner

* pair
xm1 n1 out ks vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow and long: its gate-source voltage exceeds the return diode's, which keeps m1 saturated with csa_out near vdd
xm2 n2 vref ks vss sky130_fd_pr__nfet_01v8 w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to m1, so the pair balances at out = vref

* return of m1 to the input
xmr1d n1 n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ not lvt: at 70 C an lvt diode at 0.3 nA sits near zero bias and the mirror loses its ratio
xmr1o in n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1, saturated with 0.12 V under vdd in subthreshold

* m2 into the slow node
xmr2d n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmr1d
xmr2o c2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1
xmr2c k4 vbp c2 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode holds xmr2o near the diode's source-drain voltage

* slow node
* k4 takes m2's current and gives back half the tail, so ck integrates the pair's imbalance and the
* pair sits balanced at every leakage. m3 and the tail copies hang on k4, behind the hold switch
xm4 k4 k4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit diode
xmh k4 pdb ck vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hold switch, long for a low off current
xck vss ck vss vss sky130_fd_pr__pfet_01v8 w=20 l=20 m=27 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 75 pF in accumulation, n-well on vss
xm3 in k4 m3s vss sky130_fd_pr__nfet_01v8 w=1 l=8 m=40 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ N = 40 units of m4
xmx k4 n1 in vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ charges the slow node once the input rises past vdd, which breaks the latch of a railed csa
xmhs m3s pdb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stops the sink and the tail in power-down

* wake-up boost
* two offset pairs drive k4 only while csa_out is far from vref, so the boost pushes microamperes into
* a slow node that is far off and leaves a settled loop alone. their quiescent transconductance is kept
* small, as a linear boost through m3 would see the loop gain change a hundredfold with the leakage
xmbi boostb boost vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmbin boostb boost vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ inverter

* delayed start of the offset pairs
* they start about 2 us into boost, once the input pair below has taken out the charge that the reset
* leaves on the input. seen from csa_out that charge looks like a slow node far off, and the pairs would
* wind a held node past its setting
xmdlp dls vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.1 uA from the 2 uA line
xmdls delay boostb dls vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ charges the delay cap during boost
xmdln delay boostb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties it outside boost
xcdl delay vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, about 2 us to the inverter's threshold
xmdi1p delayb delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter, long against the crowbar current of a slow input
xmdi1n delayb delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ inverter
xmdi2p boostd delayb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
xmdi2n boostd delayb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ inverter

* offset pairs into the slow node
xmbt bt vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ 2 uA
xmbs bs boostd bt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch
xmb1 vdd out bs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ holds the tail near rest
xmb2 pb vref bs vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ takes it once csa_out is low
xmbpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode
xmbqb k4 pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sources into the slow node
xmbub pb boostd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ shuts the mirror off after boost
xmct ct vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ 2 uA
xmcs cs boostd ct vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch
xmc1 vdd vref cs vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ holds the tail near rest
xmc2 pc out cs vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ takes it once csa_out is high
xmcpc pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode
xmcqc nc pc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1
xmcnc nc nc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode
xmcnk k4 nc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks from the slow node
xmcuc pc boostd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ shuts the mirrors off after boost
xmcdn nc delayb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ shuts the mirrors off after boost

* wake-up settling
* the reset leaves csa_out at the input's level, some 60 to 100 mV under vref. during boost a small ota
* compares csa_out with vref and sinks or sources into the input, so csa_out reaches the rest in a few us
* while the held slow node still sinks the leakage. its 10 nA tail keeps the loop well inside the csa's bandwidth.
* the tail is a copy of the 0.25 nA reference, whose diode charges its gates at 12 nA and takes some 40 us to
* wake, so during boost the ota carries only a small part of it
xmst st nr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 m=40 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 40 units of the 0.25 nA reference
xmsw st boost sts vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tail switch
xmsa sa out sts vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ senses csa_out
xmsb in vref sts vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks from the input while csa_out is low
xmsd sa sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ mirror diode, small so its pole at nA stays far above the loop
xmso in sa vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ sources into the input while csa_out is high
xmsu sa boost vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the mirror off outside boost

* input pair
* at slow_cold the reset opens before the input has reached the csa's trip point, and csa_out then falls
* up to 0.6 V under vref. a third offset pair sinks that charge straight from the input from the start of
* boost, at up to 0.2 uA, and carries a few nA once csa_out is within 0.1 V of vref
xmwt wt vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 0.2 uA; at 0.36 uA the csa's rise time let csa_out overshoot vref by 0.13 V
xmws ws boost wt vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch
xmw1 vdd out ws vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ holds the tail near rest, as xmb1
xmw2 in vref ws vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ shorter than xmb2, so it takes the tail nearer vref and carries about 0.2 nA at rest

* large-signal discharge
* md1 is a wide lvt device and md2 a long regular one, so md1 holds the tail until csa_out falls about
* 0.35 V below vref; past that md2 sinks the tail straight from the input
xmd1 vdd out ds vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ wide lvt, weak inversion
xmd2 in vref ds vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ regular vt and 1/400 of md1's w/l: carries about 1e-4 of the tail at rest
xmdt ds vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 60 nA, removes 2 pC in some 40 us

cwi in vss 5f $ wire load
.ends
