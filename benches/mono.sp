mono: shaper peak from 0.5 fC to 2 pC, closer steps near the top where the slope is least
.param ileak=1n q=1f t0=1u
.include benches/host.inc
.include benches/acquire.inc
iq 0 qn pwl(0 0 {t0} 0 {t0+5n} {q/15n} {t0+15n} {q/15n} {t0+20n} 0)
.control
set wr_singlescale
set wr_vecnames
op
let idet = i(vdetm)*1e9
echo idet_na = $&idet
foreach qv 5e-16 7.171e-16 1.028e-15 1.475e-15 2.116e-15 3.034e-15 4.351e-15 6.241e-15 8.951e-15 1.284e-14 1.841e-14 2.641e-14 3.787e-14 5.431e-14 7.79e-14 1.117e-13 1.602e-13 2.298e-13 3.296e-13 4.727e-13 6.779e-13 9.723e-13 1.395e-12 1.8e-12 1.9e-12 1.95e-12 2e-12
  alterparam q = $qv
  reset
  tran 5n 7u
  wrdata pulse_{$qv}.txt v(out) i(vq)
  destroy all
end
.endc
.end
