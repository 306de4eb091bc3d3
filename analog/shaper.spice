.subckt shaper in out rst vbn vbp pdb vdd vss
* the gain follows xcin/xcf1 (10 pF over 6.9 pF); trim it with xcf1 and keep xrf1 times xcf1 at 6 us

* stage 1, charge amplifier
xrs in a1 vss sky130_fd_pr__res_high_po w=0.69 l=3.11 $ 2k, keeps the csa load capacitive to 8 MHz
xcin a1 x1 sky130_fd_pr__cap_mim_m3_1 w=70.71 l=70.71 $ 10 pF, the most the csa may drive; xrf1 noise falls as it grows
xcf1 x1 o1 sky130_fd_pr__cap_mim_m3_1 w=58.72 l=58.72 $ 6.9 pF, gain 1.45, the most that keeps a 0.95 V step below vdd at o1
xrf1 x1 o1 vss sky130_fd_pr__res_high_po w=0.69 l=1825.3 $ 870k, 6 us with xcf1; xr2a cancels the slow tail, and the large value keeps its noise low
xri1 lift x1 vss sky130_fd_pr__res_high_po w=0.69 l=6260.81 $ 2.98M, holds o1 0.38 V below va so the input pair keeps its headroom
xrg1 x1 g1 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ 100 ohm, the stability bench opens the loop across it
xota1 va g1 o1 vbp pdb vdd vss shaper_ota pair=20 fold=6 drive=20 copy=0.2 cc=4 rz=10 $ 40 uA in the pair, its noise counts twice; cc for 6 V/us
* stage 1 is shorted while the csa is in reset. from an input at vss the csa climbs 1.0 to 1.7 V before
* the otas here are biased, and x1 took that charge and held o1 at its floor for some 20 us
xreset1 x1 rst o1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 16 to 25 kohm; long, so its doublet with xcf1 stays under the loop's crossover
xrdn1 o1 vss vss sky130_fd_pr__res_high_po w=0.69 l=37.39 $ 18k, the dc sink of o1; o1 only falls slowly
cw1 o1 vss 5f $ wire load

* stage 2, pole-zero cancellation and first integration
xr2s o1 m2 vss sky130_fd_pr__res_high_po w=0.69 l=21.58 $ 10.8k the shaping pole with xc2a
xc2a m2 x2 sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF; the noise of xrf2 and xr2s falls as it grows
xr2a o1 x2 vss sky130_fd_pr__res_high_po w=0.69 l=597.21 $ 285k, places the zero on the 6 us pole of stage 1
xc2 x2 o2 sky130_fd_pr__cap_mim_m3_1 w=63.63 l=63.63 $ 8.1 pF, band gain 2.6
xrf2 x2 o2 vss sky130_fd_pr__res_high_po w=0.69 l=54.91 $ 26.7k the shaping pole with xc2
xrs2 x2 vss vss sky130_fd_pr__res_high_po w=0.69 l=135.12 $ 64.9k lifts o2 to 0.8 vdd so it can fall by 1.05 V
xrg2 x2 g2 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ 100 ohm, the stability bench opens the loop across it
xota2 vb g2 o2 vbp pdb vdd vss shaper_ota pair=16 fold=8 drive=50 copy=4 cc=5 rz=4 $ copy 4 sinks up to 96 uA while o2 falls; less bends the 2 pC peak at slow_cold
cw2 o2 vss 5f $ wire load

* stage 3, second integration and output
xr3 o2 x3 vss sky130_fd_pr__res_high_po w=0.69 l=41.53 $ 20.3k, dc gain 1.42; at 10k its pull on o2 outran xota2's sink at the foot of a 2 pC pulse
xc3 x3 out sky130_fd_pr__cap_mim_m3_1 w=61.24 l=61.24 $ 7.5 pF, keeps 216 ns with xrf3; its kt/c adds little to the enc
xrf3 x3 out vss sky130_fd_pr__res_high_po w=0.69 l=59.35 $ 28.8k the shaping pole with xc3
xri3 x3 vss vss sky130_fd_pr__res_high_po w=0.69 l=2110.9 $ 1M to vss holds the out baseline near 0.15 vdd
xrg3 x3 g3 vss sky130_fd_pr__res_high_po w=5.73 l=0.5 $ 100 ohm, the stability bench opens the loop across it
xota3 vb g3 out vbp pdb vdd vss shaper_ota pair=16 fold=20 drive=25 copy=0.07 cc=9 rz=2 $ fold 20 for 4 V/us on the rising edge
xrdn3 out vss vss sky130_fd_pr__res_high_po w=0.69 l=9.55 $ 5.1k, the dc sink of out and its pull on the falling edge; quieter than a current sink
xcout out vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, ends the output noise band near the loop's crossover
cw3 out vss 10f $ wire load to the pad

* references
* va and vb are fixed fractions of vdd and every level above is a resistor ratio, so the baseline follows
* vdd and not the resistor corner. x2 and x3 share vb, so its low-frequency noise cancels at out.
xhead head vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ wide, a few mV drop at 12 uA, off in power-down
xrtop head vb vss sky130_fd_pr__res_high_po w=0.69 l=148.48 $ 71k
xrmid vb va vss sky130_fd_pr__res_high_po w=0.69 l=76.06 $ 37k, vb = 0.525 vdd
xrbot va vss vss sky130_fd_pr__res_high_po w=0.69 l=87.08 $ 42k, va = 0.28 vdd
xcva vdd va vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=10 m=60 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 pF to vdd, inverted; 1.5 us with the divider
xcvb vss vb vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=60 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 50 pF, inverted; 1.9 us with the divider
xlift lift vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ wide, the level-shift resistors' own switch, off in power-down
cwa va vss 20f $ wire load, va runs to stage 1
cwb vb vss 20f $ wire load, vb runs to stages 2 and 3
cwl lift vss 10f $ wire load
.ends
