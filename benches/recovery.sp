recovery: baseline and conversion after a 2 pC hit, 50 nA of leakage
.param ileak=50n q=2p qprobe=10f tref=5u thit=30u tprobe=530u
.include benches/host.inc
.include benches/acquire.inc

* reference charge, hit, and probe charge 500 us after the hit
iq 0 qn pwl(0 0
+ {tref} 0 {tref+5n} {qprobe/15n} {tref+15n} {qprobe/15n} {tref+20n} 0
+ {thit} 0 {thit+5n} {q/15n} {thit+15n} {q/15n} {thit+20n} 0
+ {tprobe} 0 {tprobe+5n} {qprobe/15n} {tprobe+15n} {qprobe/15n} {tprobe+20n} 0)

.save v(out) i(vq) i(vdetm) v(xdut.csa_out) v(xdut.xkrum.ck)
.control
set wr_singlescale
set wr_vecnames
op
let idet = i(vdetm)*1e9
echo idet_na = $&idet
tran 20n 535u 0 200n
let csa = v(xdut.csa_out)
let ck = v(xdut.xkrum.ck)
wrdata recovery.txt v(out) i(vq) csa ck
.endc
.end
