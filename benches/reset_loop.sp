reset_loop: krummenacher loop gain at 0, 1 and 50 nA, acquiring and in boost
.param ileak=1n boostv=0
.include benches/host.inc
.include analog/shaper.spice
vlbias lbias 0 {vdd}
rlbias lbias bias_on 1k
vlbst lbst 0 {boostv*vdd}
rlbst lbst boost 1k
xbias ibias bias_on vbn vbp pd pdb vdd 0 bias
xref vref vbn pd vdd 0 kink_reference
xcsa in csa_out csa_out 0 0 vbn vbp pd pdb vdd 0 csa_core
xshp csa_out out 0 vbn vbp pdb vdd 0 shaper
xkrum in kin vref boost vbn vbp pd pdb vdd 0 krummenacher

* loop break at the krummenacher's sense input
vi kin csa_out dc 0 ac 0
ii 0 csa_out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
foreach boosted 0 1
  foreach leak 0 1 50
    alterparam ileak = {$leak}n
    alterparam boostv = $boosted
    reset

    * through the line's 0.3 ohm, csa_out moves vdd and vref by about 1e-6 of its swing. that path goes
    * around the break, and with the loop's dc gain near 1e9 it leaves the broken loop unstable below
    * 0.1 hz, so the loop is measured on a stiff supply
    alter rsupply = 1u
    op
    let idet = i(vdetm)*1e9
    echo idet_na = $&idet
    alter vi ac = 1
    alter ii ac = 0

    * the loop's lowest pole sits at some tens of uhz at 0 and 1 na
    ac dec 50 1u 100meg
    let vx1 = v(csa_out)
    let vy1 = v(kin)
    let iv1 = i(vi)
    set first = $curplot
    alter vi ac = 0
    alter ii ac = 1
    ac dec 50 1u 100meg
    let vx2 = v(csa_out)
    let vy2 = v(kin)
    let iv2 = i(vi)
    let vx1 = {$first}.vx1
    let vy1 = {$first}.vy1
    let iv1 = {$first}.iv1
    if $boosted = 1
      wrdata tian_boost_{$leak}n.txt vx1 vy1 iv1 vx2 vy2 iv2
    else
      wrdata tian_{$leak}n.txt vx1 vy1 iv1 vx2 vy2 iv2
    end
    destroy all
  end
end
.endc
.end
