power: supply power while acquiring, bias current included
.param ileak=1n
.include benches/host.inc
.include benches/cosim.inc
xdut in out ibias seq_bias_on seq_csa_rst seq_csa_clear seq_boost vdd 0 channel_cosim
vens ens 0 pwl(0 0 1u 0 1.001u {vdd})

.save v(vdd) i(vsupply) i(vibias) i(vdetm)
.control
set wr_singlescale
set wr_vecnames
tran 5n 28u 0 10n
let idet = i(vdetm)[0]*1e9
echo idet_na = $&idet
let itotal = i(vsupply) - i(vibias)
wrdata power.txt v(vdd) itotal
.endc
.end
