.subckt shaper_ota inp inn out vbp pdb vdd vss pair=20 fold=6 drive=20 copy=1 cc=5 rz=10 sdrop=0.28 ldrop=0.12
* copy sets the push-pull sink; a stage whose dc sink is an outer resistor runs it near zero

* input pair
xtail common vbp vdd vdd sky130_fd_pr__pfet_01v8 w={10*pair} l=2 ad={2.9*pair} as={2.9*pair} pd={20*pair+0.58} ps={20*pair+0.58} $ copy of the vbp diode, 2 pair uA
xinn1 left inn common vdd sky130_fd_pr__pfet_01v8_lvt w={16*pair} l=0.5 ad={4.64*pair} as={4.64*pair} pd={32*pair+0.58} ps={32*pair+0.58} $ weak inversion; short and wide gives the most gm per uA at this area
xinn2 left inn common vdd sky130_fd_pr__pfet_01v8_lvt w={16*pair} l=0.5 ad={4.64*pair} as={4.64*pair} pd={32*pair+0.58} ps={32*pair+0.58} $ second half, the model bins stop at 1 mm
xinp1 right inp common vdd sky130_fd_pr__pfet_01v8_lvt w={16*pair} l=0.5 ad={4.64*pair} as={4.64*pair} pd={32*pair+0.58} ps={32*pair+0.58} $ matches xinn1
xinp2 right inp common vdd sky130_fd_pr__pfet_01v8_lvt w={16*pair} l=0.5 ad={4.64*pair} as={4.64*pair} pd={32*pair+0.58} ps={32*pair+0.58} $ matches xinn2

* folding sinks
xsinkl left sink degl vss sky130_fd_pr__nfet_01v8 w={pair+fold} l=4 ad={0.29*(pair+fold)} as={0.29*(pair+fold)} pd={2*(pair+fold)+0.58} ps={2*(pair+fold)+0.58} $ pair plus fold uA, long against flicker
xsinkr right sink degr vss sky130_fd_pr__nfet_01v8 w={pair+fold} l=4 ad={0.29*(pair+fold)} as={0.29*(pair+fold)} pd={2*(pair+fold)+0.58} ps={2*(pair+fold)+0.58} $ matches xsinkl
xrdl degl vss vss sky130_fd_pr__res_high_po w=0.69 l={(1000*sdrop/(pair+fold)-0.52)/0.47635} $ sdrop of degeneration cuts the sink noise to that of the resistor
xrdr degr vss vss sky130_fd_pr__res_high_po w=0.69 l={(1000*sdrop/(pair+fold)-0.52)/0.47635} $ matches xrdl

* cascodes and mirror
xcasl diode casc left vss sky130_fd_pr__nfet_01v8 w={4*fold} l=1 ad={1.16*fold} as={1.16*fold} pd={8*fold+0.58} ps={8*fold+0.58} $ wide, little vgs above the fold node
xcasr stage casc right vss sky130_fd_pr__nfet_01v8 w={4*fold} l=1 ad={1.16*fold} as={1.16*fold} pd={8*fold+0.58} ps={8*fold+0.58} $ matches xcasl
xloadl diode diode topl vdd sky130_fd_pr__pfet_01v8_lvt w={4*fold} l=2 ad={1.16*fold} as={1.16*fold} pd={8*fold+0.58} ps={8*fold+0.58} $ lvt, so the stack fits in 1.62 V
xloadr stage diode topr vdd sky130_fd_pr__pfet_01v8_lvt w={4*fold} l=2 ad={1.16*fold} as={1.16*fold} pd={8*fold+0.58} ps={8*fold+0.58} $ matches xloadl
xrll vdd topl vss sky130_fd_pr__res_high_po w=0.69 l={max(0.5,(1000*ldrop/fold-0.52)/0.47635)} $ ldrop of degeneration against the mirror noise
xrlr vdd topr vss sky130_fd_pr__res_high_po w=0.69 l={max(0.5,(1000*ldrop/fold-0.52)/0.47635)} $ matches xrll

* output
xsource out stage vdd vdd sky130_fd_pr__pfet_01v8_lvt w={4*drive} l=2 ad={1.16*drive} as={1.16*drive} pd={8*drive+0.58} ps={8*drive+0.58} $ drive uA at the mirror's density, sources hard on a rising edge
xcopy mirror diode topc vdd sky130_fd_pr__pfet_01v8_lvt w={4*fold} l=2 ad={1.16*fold} as={1.16*fold} pd={8*fold+0.58} ps={8*fold+0.58} $ copy of the diode branch
xrlc vdd topc vss sky130_fd_pr__res_high_po w=0.69 l={max(0.5,(1000*ldrop/fold-0.52)/0.47635)} $ matches xrll
xcopyd mirror mirror vss vss sky130_fd_pr__nfet_01v8 w={fold} l=1 ad={0.29*fold} as={0.29*fold} pd={2*fold+0.58} ps={2*fold+0.58} $ short, the sink path stays fast
xdrain out mirror vss vss sky130_fd_pr__nfet_01v8 w={max(0.42,copy*fold)} l=1 ad={0.29*max(0.42,copy*fold)} as={0.29*max(0.42,copy*fold)} pd={2*max(0.42,copy*fold)+0.58} ps={2*max(0.42,copy*fold)+0.58} $ copy times the mirror current, up to copy times pair plus fold on a falling edge
xcc out zero sky130_fd_pr__cap_mim_m3_1 w={sqrt(cc/2e-3)} l={sqrt(cc/2e-3)} $ cc pF of miller compensation
xrz zero stage vss sky130_fd_pr__res_high_po w=0.69 l={(rz-0.52)/0.47635} $ rz kohm, above 1/gm of xsource so the zero helps
xoff stage pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down gate; a floating stage kept xsource driving the shaper's resistors for milliseconds

* bias
xbsink replica vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA
xdsink replica replica degb vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks at 1 um per uA
xrdb degb vss vss sky130_fd_pr__res_high_po w=0.69 l={(500*sdrop-0.52)/0.47635} $ same sdrop as the sinks
xrsink replica sink vss sky130_fd_pr__res_high_po w=0.69 l=209 $ 100k, with xcsink 1 us
xcsink vss sink vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 pF keeps the 2 uA line's noise, mirrored up, off the fold nodes
xbcas casc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA
xdcas casc casc cdeg vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascodes' density
xrcas cdeg vss vss sky130_fd_pr__res_high_po w=0.69 l={(500*(sdrop+0.26)-0.52)/0.47635} $ fold node 0.26 V above the degeneration
.ends
