* rappel-front channel
.subckt channel in out ibias clk en ready vdd vss
xseq clk en bias_on csa_rst csa_clear boost ready vdd vss wake_sequencer
xfront in out ibias bias_on csa_rst csa_clear boost vdd vss front
cwl bias_on vss 10f $ wire load
.ends
