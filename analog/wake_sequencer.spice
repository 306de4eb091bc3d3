* generated from rtl/wake_sequencer.sv by make sequencer-update (scripts/synth_sequencer.tcl); do not edit
* 61 sky130_fd_sc_hd cells, mapped at tt_025C_1v80
.subckt wake_sequencer clk en bias_on csa_rst csa_clear boost ready vdd vss
x1 released vss vss vdd vdd csa_rst sky130_fd_sc_hd__clkinv_1
x2 cleared vss vss vdd vdd csa_clear sky130_fd_sc_hd__clkinv_1
x3 count_3 vss vss vdd vdd _012_ sky130_fd_sc_hd__clkinv_1
x4 ready en vss vss vdd vdd _000_ sky130_fd_sc_hd__nor2b_1
x5 count_0 count_1 count_2 vss vss vdd vdd _013_ sky130_fd_sc_hd__and3_1
x6 count_0 count_1 count_2 vss vss vdd vdd _014_ sky130_fd_sc_hd__nand3_1
x7 ready bias_on vss vss vdd vdd _015_ sky130_fd_sc_hd__nor2b_1
x8 ready bias_on vss vss vdd vdd _016_ sky130_fd_sc_hd__nand2b_1
x9 boost count_4 released vss vss vdd vdd _017_ sky130_fd_sc_hd__and3b_1
x10 count_2 count_3 count_0 count_1 vss vss vdd vdd _018_ sky130_fd_sc_hd__and4b_1
x11 count_6 count_5 vss vss vdd vdd _019_ sky130_fd_sc_hd__nor2b_1
x12 _017_ _018_ _019_ _016_ vss vss vdd vdd _020_ sky130_fd_sc_hd__a31oi_1
x13 _017_ _018_ _019_ _016_ _014_ vss vss vdd vdd _021_ sky130_fd_sc_hd__a311oi_1
x14 count_3 _021_ vss vss vdd vdd _022_ sky130_fd_sc_hd__and2_0
x15 count_4 count_5 vss vss vdd vdd _023_ sky130_fd_sc_hd__nor2_1
x16 count_3 count_6 _015_ _023_ vss vss vdd vdd _024_ sky130_fd_sc_hd__nand4_1
x17 released boost vss vss vdd vdd _025_ sky130_fd_sc_hd__nand2_1
x18 _014_ _024_ _025_ vss vss vdd vdd _026_ sky130_fd_sc_hd__nor3_1
x19 count_4 _022_ vss vss vdd vdd _027_ sky130_fd_sc_hd__xnor2_1
x20 count_6 _013_ _023_ vss vss vdd vdd _028_ sky130_fd_sc_hd__nand3_1
x21 count_3 count_4 vss vss vdd vdd _029_ sky130_fd_sc_hd__nor2_1
x22 csa_rst _012_ _016_ _028_ vss vss vdd vdd _030_ sky130_fd_sc_hd__or4_1
x23 _026_ _027_ vss vss vdd vdd _001_ sky130_fd_sc_hd__nor2_1
x24 released count_6 vss vss vdd vdd _031_ sky130_fd_sc_hd__nor2_1
x25 count_1 count_0 vss vss vdd vdd _032_ sky130_fd_sc_hd__nand2b_1
x26 _015_ _023_ _031_ vss vss vdd vdd _033_ sky130_fd_sc_hd__nand3_1
x27 count_2 _012_ _032_ _033_ csa_clear vss vss vdd vdd _002_ sky130_fd_sc_hd__o41ai_1
x28 _013_ _015_ _019_ _029_ vss vss vdd vdd _034_ sky130_fd_sc_hd__nand4_1
x29 csa_rst _034_ vss vss vdd vdd _003_ sky130_fd_sc_hd__nand2_1
x30 bias_on _017_ _018_ _019_ ready vss vss vdd vdd _004_ sky130_fd_sc_hd__a41o_1
x31 released _034_ vss vss vdd vdd _035_ sky130_fd_sc_hd__nor2_1
x32 boost _030_ _035_ vss vss vdd vdd _005_ sky130_fd_sc_hd__a21o_1
x33 count_3 count_4 count_5 _021_ vss vss vdd vdd _036_ sky130_fd_sc_hd__nand4_1
x34 count_6 _036_ vss vss vdd vdd _037_ sky130_fd_sc_hd__xor2_1
x35 _026_ _037_ vss vss vdd vdd _006_ sky130_fd_sc_hd__nor2_1
x36 count_3 _021_ vss vss vdd vdd _038_ sky130_fd_sc_hd__nor2_1
x37 _022_ _035_ _038_ vss vss vdd vdd _007_ sky130_fd_sc_hd__nor3_1
x38 count_0 _020_ vss vss vdd vdd _039_ sky130_fd_sc_hd__nand2_1
x39 count_0 count_1 _020_ count_2 vss vss vdd vdd _040_ sky130_fd_sc_hd__a31oi_1
x40 _021_ _040_ vss vss vdd vdd _008_ sky130_fd_sc_hd__nor2_1
x41 count_1 _039_ vss vss vdd vdd _041_ sky130_fd_sc_hd__nand2_1
x42 _016_ _032_ _041_ vss vss vdd vdd _009_ sky130_fd_sc_hd__o21ai_0
x43 count_0 _020_ vss vss vdd vdd _010_ sky130_fd_sc_hd__xor2_1
x44 count_4 _022_ count_5 vss vss vdd vdd _042_ sky130_fd_sc_hd__a21oi_1
x45 released _034_ _036_ vss vss vdd vdd _043_ sky130_fd_sc_hd__o21ai_0
x46 _042_ _043_ vss vss vdd vdd _011_ sky130_fd_sc_hd__nor2_1
x47 gated_clk _010_ en vss vss vdd vdd count_0 sky130_fd_sc_hd__dfrtp_1
x48 gated_clk _009_ en vss vss vdd vdd count_1 sky130_fd_sc_hd__dfrtp_1
x49 gated_clk _008_ en vss vss vdd vdd count_2 sky130_fd_sc_hd__dfrtp_1
x50 gated_clk _007_ en vss vss vdd vdd count_3 sky130_fd_sc_hd__dfrtp_1
x51 gated_clk _001_ en vss vss vdd vdd count_4 sky130_fd_sc_hd__dfrtp_1
x52 gated_clk _011_ en vss vss vdd vdd count_5 sky130_fd_sc_hd__dfrtp_1
x53 gated_clk _006_ en vss vss vdd vdd count_6 sky130_fd_sc_hd__dfrtp_1
x54 gated_clk _002_ en vss vss vdd vdd cleared sky130_fd_sc_hd__dfrtp_1
x55 gated_clk _003_ en vss vss vdd vdd released sky130_fd_sc_hd__dfrtp_1
x56 gated_clk _004_ en vss vss vdd vdd ready sky130_fd_sc_hd__dfrtp_1
x57 gated_clk _005_ en vss vss vdd vdd boost sky130_fd_sc_hd__dfrtp_1
x58 gated_clk _044_ en vss vss vdd vdd en_meta sky130_fd_sc_hd__dfrtp_1
x59 gated_clk en_meta en vss vss vdd vdd bias_on sky130_fd_sc_hd__dfrtp_1
x60 vss vss vdd vdd _044_ open_60_lo sky130_fd_sc_hd__conb_1
x61 clk _000_ vss vss vdd vdd gated_clk sky130_fd_sc_hd__dlclkp_1
.ends
