wakeup: enable to a settled, converting channel from a held and from an empty slow node, input at either rail
.param ileak=1n ten=1u tprobe=30u qprobe=10f
* the record runs 4.5 us past the probe, for its peak
.include benches/host.inc
.include benches/cosim.inc
.include benches/held.inc
vens ens 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})

* three waking channels on one sequencer, since the deck has a single analysis: the host's starts
* held, the second starts empty and the third held with its input at vss, each on a supply of its own
xdut in out ibias seq_bias_on seq_csa_rst seq_csa_clear seq_boost vdd 0 channel_cosim
xempty inempty outempty ibiasempty seq_bias_on seq_csa_rst seq_csa_clear seq_boost vddempty 0 channel_cosim
vsupplyempty vddsempty 0 {vdd}
rsupplyempty vddsempty vddempty 0.3 $ supply line and bond wire
xhostempty ibiasempty hb vddh vddh sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
ddetempty inempty detempty ddet
vdetempty detempty 0 5
cdetempty inempty 0 10p
coutempty outempty 0 2p
xlow inlow outlow ibiaslow seq_bias_on seq_csa_rst seq_csa_clear seq_boost vddlow 0 channel_cosim
vsupplylow vddslow 0 {vdd}
rsupplylow vddslow vddlow 0.3 $ supply line and bond wire
xhostlow ibiaslow hb vddh vddh sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
ddetlow inlow detlow ddet
vdetlow detlow 0 5
cdetlow inlow 0 10p
coutlow outlow 0 2p

* acquiring copy at the static levels of acquisition, whose held nodes start the held channel
vacqon acqon 0 {vdd}
racqbias acqon acq_bias_on 1k
racqrst acq_csa_rst 0 1k
racqclear acq_csa_clear 0 1k
racqboost acq_boost 0 1k
xacq inacq outacq ibiasacq acq_bias_on acq_csa_rst acq_csa_clear acq_boost vddh 0 front
xhostacq ibiasacq hb vddh vddh sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
ddetacq inacq detacq ddet
vdetacq detacq 0 5
cdetacq inacq 0 10p
coutacq outacq 0 2p

* power-down leaves the inputs at the rail, where their junctions clamp the leakage; with no leakage
* nothing drifts them there, so for the operating point alone they take the default 1 nA
ipresetin 0 in pwl(0 {max(1n-ileak, 0)} 10n {max(1n-ileak, 0)} 11n 0)
ipresetinempty 0 inempty pwl(0 {max(1n-ileak, 0)} 10n {max(1n-ileak, 0)} 11n 0)

* with no leakage the input can rest low instead; the third channel's input is held at vss until en rises
vlowhold lowhold 0 pwl(0 1 {ten} 1 {ten+1n} 0)
slowin inlow 0 lowhold 0 input_switch
.model input_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

* probe charge into all four channels at once, after ready
iq 0 qn pwl(0 0 {tprobe} 0 {tprobe+5n} {qprobe/15n} {tprobe+15n} {qprobe/15n} {tprobe+20n} 0)
iqempty 0 inempty pwl(0 0 {tprobe} 0 {tprobe+5n} {qprobe/15n} {tprobe+15n} {qprobe/15n} {tprobe+20n} 0)
iqlow 0 inlow pwl(0 0 {tprobe} 0 {tprobe+5n} {qprobe/15n} {tprobe+15n} {qprobe/15n} {tprobe+20n} 0)
iqacq 0 inacq pwl(0 0 {tprobe} 0 {tprobe+5n} {qprobe/15n} {tprobe+15n} {qprobe/15n} {tprobe+20n} 0)

.save v(out) v(outempty) v(outlow) v(outacq) v(en) v(ready) v(vdd) i(vq) i(vdetm) v(in) v(inlow)
+ v(xdut.xfront.csa_out) v(xempty.xfront.csa_out) v(xlow.xfront.csa_out) v(xacq.csa_out)
+ v(xdut.xfront.xkrum.ck) v(xempty.xfront.xkrum.ck) v(xlow.xfront.xkrum.ck) v(xacq.xkrum.ck)
.control
set wr_singlescale
set wr_vecnames
tran 20n 34.5u 0 20n
let idet = i(vdetm)[0]*1e9
let held = v(xacq.xkrum.ck)[0]
let input = v(in)[0]
echo idet_na = $&idet
echo held_ck_v = $&held
echo input_in_power_down_v = $&input

let acquiring = v(outacq)
let waking = v(out)
let csa = v(xdut.xfront.csa_out)
let ck = v(xdut.xfront.xkrum.ck)
wrdata wake_held.txt waking acquiring v(en) v(ready) v(vdd) i(vq) csa ck
let waking = v(outempty)
let csa = v(xempty.xfront.csa_out)
let ck = v(xempty.xfront.xkrum.ck)
wrdata wake_empty.txt waking acquiring v(en) v(ready) v(vdd) i(vq) csa ck
let waking = v(outlow)
let csa = v(xlow.xfront.csa_out)
let ck = v(xlow.xfront.xkrum.ck)
let input = v(inlow)
wrdata wake_low.txt waking acquiring v(en) v(ready) v(vdd) i(vq) csa ck input
.endc
.end
