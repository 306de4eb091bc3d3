* analog part of the channel
.subckt front in out ibias bias_on csa_rst csa_clear boost vdd vss
xbias ibias bias_on vbn vbp pd pdb vdd vss bias
xref vref vbn pd vdd vss kink_reference
xcsa in csa_out csa_out csa_rst csa_clear vbn vbp pd pdb vdd vss csa_core
xkrum in csa_out vref boost vbn vbp pd pdb vdd vss krummenacher
xshp csa_out out csa_rst vbn vbp pdb vdd vss shaper
cwin in vss 30f $ wire load, pad to csa input
cwcsa csa_out vss 20f $ wire load, csa to shaper and krummenacher
.ends
