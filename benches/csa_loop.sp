csa_loop: csa loop gain from rest to 2 pC and in reset
.param ileak=0 vcap=0 rstv=0
.include benches/host.inc
.include analog/shaper.spice
vlbias lbias 0 {vdd}
rlbias lbias bias_on 1k
vlrst lrst 0 {rstv*vdd}
rlrst lrst csa_rst 1k
xbias ibias bias_on vbn vbp pd pdb vdd 0 bias
xref vref vbn pd vdd 0 kink_reference
xshp csa_out out csa_rst vbn vbp pdb vdd 0 shaper
xcsa in csa_out fb csa_rst 0 vbn vbp pd pdb vdd 0 csa_core

* the krummenacher loads csa_out with its sense input; its output current goes to a fixed level, so it
* neither closes a loop nor sets the input's dc current
xkrum kout csa_out vref 0 vbn vbp pd pdb vdd 0 krummenacher
vkout kout 0 {vdd-0.4}

* loop break between the amplifier output and its feedback side
vi fb csa_out dc 0 ac 0
ii 0 csa_out dc 0 ac 0

* a gigaohm holds the capacitor's gate-source voltage at dc, with its zero near 1 khz; vset is trimmed
* until it cancels the drop of the input's dc current
rset fb lx 1g
vset lx in dc 0

.control
set wr_singlescale
set wr_vecnames
foreach point -0.15 0 0.2 0.4 0.55 0.7 9
  destroy all
  let target = $point
  if target > 5
    alterparam rstv = 1
    let target = 0
  else
    alterparam rstv = 0
  end
  reset
  let trim = -target
  alter vset dc = $&trim
  op
  repeat 4
    let trim = trim + (v(in) - v(fb) - target)
    alter vset dc = $&trim
    op
  end
  let outdc = v(csa_out)
  let vgs = v(in) - v(fb)
  echo point $point csa_out = $&outdc vgs = $&vgs
  alter vi ac = 1
  alter ii ac = 0
  ac dec 20 1 1g
  let vx1 = v(csa_out)
  let vy1 = v(fb)
  let iv1 = i(vi)
  set first = $curplot
  alter vi ac = 0
  alter ii ac = 1
  ac dec 20 1 1g
  let vx2 = v(csa_out)
  let vy2 = v(fb)
  let iv2 = i(vi)
  let vx1 = {$first}.vx1
  let vy1 = {$first}.vy1
  let iv1 = {$first}.iv1
  wrdata tian_{$point}.txt vx1 vy1 iv1 vx2 vy2 iv2
end
.endc
.end
