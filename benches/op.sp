op: operating point of the csa and the krummenacher, and the window margins
.param ileak=0 q=2p t0=1u
.include benches/host.inc
.include benches/acquire.inc
iq 0 qn pwl(0 0 {t0} 0 {t0+5n} {q/15n} {t0+15n} {q/15n} {t0+20n} 0)

.control
foreach leak 0 5e-8
  alterparam ileak = $leak
  reset
  op

  * saturation allowances, in V, from the schematic's operating points at the fast and slow ends:
  * strong-inversion devices at their currents, and 4 kT/q at 70 C for the nA devices of the reset
  let sat_strong = 0.15
  let sat_fold = 0.1
  let sat_weak = 0.12

  let idet = i(vdetm)*1e9
  let rest = v(xdut.csa_out)
  let vin = v(in)
  let vref = v(xdut.vref)
  echo idet_na = $&idet
  echo vin_v = $&vin
  echo rest_v = $&rest
  echo vref_v = $&vref

  * csa
  let ceiling = (v(vdd) - sat_strong - rest)*1e3
  let input = (v(vdd) - v(xdut.xcsa.dr) - sat_strong)*1e3
  let input_cascode = (v(xdut.xcsa.dr) - v(xdut.xcsa.fold) - sat_strong)*1e3
  let sink = (v(xdut.xcsa.fold) - v(xdut.xcsa.skd) - sat_strong)*1e3
  let fold_cascode = (v(xdut.xcsa.o1) - v(xdut.xcsa.fold) - sat_fold)*1e3

  * krummenacher devices on the input, and m1, which is not
  let return_mirror = (v(vdd) - vin - sat_weak)*1e3
  let sink_m3 = (vin - v(xdut.xkrum.m3s) - sat_weak)*1e3
  let discharge = (vin - v(xdut.xkrum.ds) - sat_weak)*1e3
  let krum_m1 = (v(xdut.xkrum.n1) - v(xdut.xkrum.ks) - sat_weak)*1e3

  * the window
  let window = ceiling
  foreach margin input input_cascode sink fold_cascode return_mirror sink_m3 discharge
    if $margin < window
      let window = $margin
    end
  end
  echo ceiling_margin_mv = $&ceiling
  echo input_margin_mv = $&input
  echo input_cascode_margin_mv = $&input_cascode
  echo sink_margin_mv = $&sink
  echo fold_cascode_margin_mv = $&fold_cascode
  echo return_mirror_margin_mv = $&return_mirror
  echo sink_m3_margin_mv = $&sink_m3
  echo discharge_margin_mv = $&discharge
  echo krum_m1_margin_mv = $&krum_m1
  let window_op = window

  * 2 pc point over the output stage's floor
  tran 10n 4u
  let lowest = vecmin(v(xdut.csa_out))
  let floor = (lowest - 0.15)*1e3
  let window = op1.window_op
  if floor < window
    let window = floor
  end
  echo csa_2pc_v = $&lowest
  echo floor_margin_mv = $&floor
  echo window_mv = $&window
  destroy all
end
.endc
.end
