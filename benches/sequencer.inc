* sequencer rtl in icarus, on the logic's switching threshold
* icarus can run only once in an ngspice process, so a deck that includes this runs one analysis
* and takes its operating-point figures from the transient's first point
aseqin [clk en] [clk_logic en_logic] seq_inputs
.model seq_inputs adc_bridge(in_low={vdd/2} in_high={vdd/2})
aseq [clk_logic en_logic] [bias_on_logic ~csa_rst_logic ~csa_clear_logic boost_logic ready_logic] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/wake_sequencer_cosim.vvp"]
aseqout [bias_on_logic csa_rst_logic csa_clear_logic boost_logic ready_logic]
+ [seq_bias_on seq_csa_rst seq_csa_clear seq_boost seq_ready] seq_outputs
.model seq_outputs dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
rready seq_ready ready 3k $ dfrtp_1 output, 1.4k low and 4.4k high at tt
cready ready 0 20f
