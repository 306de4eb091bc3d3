hold: droop of the krummenacher's held slow node over 1 s of power-down
.param ileak=50n
.include benches/host.inc
.include analog/shaper.spice
.include analog/front.spice

* powered-down channel: the sequencer's static levels in power-down
vloff loff 0 0
vlrst lrst 0 {vdd}
rlbias loff bias_on 1k
rlrst lrst csa_rst 1k
rlclear lrst csa_clear 1k
rlboost loff boost 1k
xdut in out ibias bias_on csa_rst csa_clear boost vdd 0 front

* acquiring copy whose slow node starts the held one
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

* the preset copies the slow node for the operating point only
vpreset preset 0 pwl(0 1 10n 1 11n 0)
ebuffer buffer 0 xacq.xkrum.ck 0 1
sheld xdut.xkrum.ck buffer preset 0 preset_switch
.model preset_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)

.save v(xdut.xkrum.ck) v(xacq.xkrum.ck) v(in) i(vsupply)

* the simulator's 1 pS from every junction to ground would stand in for the leakage being measured
.option gmin=1e-15
.control
tran 1m 1 0 10m
let ck = v(xdut.xkrum.ck)
let last = length(ck) - 1
let held = v(xacq.xkrum.ck)[0]
let start = ck[0]
let after = ck[last]
let droop = (start - after)*1e3
meas tran early find v(xdut.xkrum.ck) at=10m
let leak_fa = (start - early)/10m*75p*1e15
let input = v(in)[last]
let idd = -i(vsupply)[last]*1e6
echo held_ck_v = $&held
echo ck_after_1s_v = $&after
echo ck_droop_1s_mv = $&droop
echo ck_leak_fa_at_75pf = $&leak_fa
echo input_v = $&input
echo idd_power_down_ua = $&idd
.endc
.end
