wakeup: enable to a settled baseline, input drifted to the rail
.param ileak=1n ckhold=0 xhold=0 ten=1u
.include benches/host.inc
.include benches/logic.inc

* at the default reltol the counter flops race through clock edges crossed in one or two steps
.option reltol=1e-4 klu
vens ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})

* acquiring copy of the csa and krummenacher, whose slow node gives the value held through power-down
vacq lacq 0 {vdd}
racq lacq acq_on 1k
xacqbias ibiasacq acq_on 0 vbnacq vbpacq pdacq pdbacq vdd 0 bias
xacqref vrefacq vbnacq vdd 0 kink_reference
xacqcsa inacq csaacq csaacq 0 0 vbnacq vbpacq pdacq pdbacq vdd 0 csa_core
xacqkrum inacq csaacq vrefacq 0 vbnacq vbpacq pdacq pdbacq vdd 0 krummenacher
xhostacq ibiasacq hb vddh vddh sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
ddetacq inacq detacq ddet
vdetacq detacq 0 5
cdetacq inacq 0 10p
cacq csaacq 0 5p

* power-down leaves the input at the rail, as the operating point finds it with en low; the two nodes
* that the krummenacher holds through power-down start at the acquiring copy's values
.ic v(xdut.xfront.xkrum.ck)={ckhold} v(xdut.xfront.xkrum.x)={xhold}

.control
set wr_singlescale
set wr_vecnames
op
let idet = i(vdetm)*1e9
echo idet_na = $&idet
let held = v(xacqkrum.ck)
let heldx = v(xacqkrum.x)
let inpd = v(in)
echo held_ck_v = $&held
echo input_in_power_down_v = $&inpd
alterparam ckhold = $&held
alterparam xhold = $&heldx
reset
tran 20n 30u 0 20n
wrdata wake_run.txt v(out) v(en) v(ready) v(vdd)
.endc
.end
