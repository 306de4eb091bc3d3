* generated from rtl/wake_sequencer.sv by make sequencer-update (scripts/synth_sequencer.tcl); do not edit
* 46 sky130_fd_sc_hd cells, mapped at tt_025C_1v80
.subckt wake_sequencer clk en bias_on csa_rst csa_clear boost ready vdd vss
x1 released vss vss vdd vdd csa_rst sky130_fd_sc_hd__clkinv_1
x2 cleared vss vss vdd vdd csa_clear sky130_fd_sc_hd__clkinv_1
x3 bias_on vss vss vdd vdd _11_ sky130_fd_sc_hd__clkinv_1
x4 ready en vss vss vdd vdd _00_ sky130_fd_sc_hd__nor2b_1
x5 ready bias_on vss vss vdd vdd _12_ sky130_fd_sc_hd__nor2b_1
x6 count_0 count_1 vss vss vdd vdd _13_ sky130_fd_sc_hd__and2_0
x7 count_2 count_1 count_0 vss vss vdd vdd _14_ sky130_fd_sc_hd__and3b_1
x8 count_4 count_3 count_5 vss vss vdd vdd _15_ sky130_fd_sc_hd__and3_1
x9 _12_ _14_ _15_ vss vss vdd vdd _16_ sky130_fd_sc_hd__and3_1
x10 released _16_ vss vss vdd vdd _01_ sky130_fd_sc_hd__or2_0
x11 boost released vss vss vdd vdd _17_ sky130_fd_sc_hd__nor2b_1
x12 bias_on _14_ _15_ _17_ ready vss vss vdd vdd _02_ sky130_fd_sc_hd__a41o_1
x13 boost _16_ vss vss vdd vdd _18_ sky130_fd_sc_hd__nor2_1
x14 released _16_ _18_ vss vss vdd vdd _03_ sky130_fd_sc_hd__a21oi_1
x15 _14_ _15_ _17_ ready _11_ vss vss vdd vdd _19_ sky130_fd_sc_hd__a311oi_1
x16 count_2 _12_ _13_ vss vss vdd vdd _20_ sky130_fd_sc_hd__and3_1
x17 count_4 count_3 _20_ vss vss vdd vdd _21_ sky130_fd_sc_hd__and3_1
x18 count_4 count_3 _20_ count_5 vss vss vdd vdd _22_ sky130_fd_sc_hd__a31oi_1
x19 _17_ _16_ vss vss vdd vdd _23_ sky130_fd_sc_hd__nor2b_1
x20 count_5 _21_ _22_ _23_ vss vss vdd vdd _04_ sky130_fd_sc_hd__a211oi_1
x21 _13_ _19_ count_2 vss vss vdd vdd _24_ sky130_fd_sc_hd__a21oi_1
x22 _20_ _23_ _24_ vss vss vdd vdd _05_ sky130_fd_sc_hd__nor3_1
x23 count_0 _19_ count_1 vss vss vdd vdd _25_ sky130_fd_sc_hd__a21oi_1
x24 _13_ _19_ _25_ vss vss vdd vdd _06_ sky130_fd_sc_hd__a21oi_1
x25 count_0 _19_ vss vss vdd vdd _07_ sky130_fd_sc_hd__xor2_1
x26 count_3 _20_ count_4 vss vss vdd vdd _26_ sky130_fd_sc_hd__a21oi_1
x27 _21_ _23_ _26_ vss vss vdd vdd _08_ sky130_fd_sc_hd__nor3_1
x28 count_3 _20_ vss vss vdd vdd _27_ sky130_fd_sc_hd__xnor2_1
x29 _23_ _27_ vss vss vdd vdd _09_ sky130_fd_sc_hd__nor2_1
x30 released count_3 count_5 count_4 vss vss vdd vdd _28_ sky130_fd_sc_hd__nor4b_1
x31 _12_ _14_ _28_ vss vss vdd vdd _29_ sky130_fd_sc_hd__nand3_1
x32 csa_clear _29_ vss vss vdd vdd _10_ sky130_fd_sc_hd__nand2_1
x33 gated_clk _07_ en vss vss vdd vdd count_0 sky130_fd_sc_hd__dfrtp_1
x34 gated_clk _06_ en vss vss vdd vdd count_1 sky130_fd_sc_hd__dfrtp_1
x35 gated_clk _05_ en vss vss vdd vdd count_2 sky130_fd_sc_hd__dfrtp_1
x36 gated_clk _09_ en vss vss vdd vdd count_3 sky130_fd_sc_hd__dfrtp_1
x37 gated_clk _08_ en vss vss vdd vdd count_4 sky130_fd_sc_hd__dfrtp_1
x38 gated_clk _04_ en vss vss vdd vdd count_5 sky130_fd_sc_hd__dfrtp_1
x39 gated_clk _10_ en vss vss vdd vdd cleared sky130_fd_sc_hd__dfrtp_1
x40 gated_clk _01_ en vss vss vdd vdd released sky130_fd_sc_hd__dfrtp_1
x41 gated_clk _02_ en vss vss vdd vdd ready sky130_fd_sc_hd__dfrtp_1
x42 gated_clk _03_ en vss vss vdd vdd boost sky130_fd_sc_hd__dfrtp_1
x43 gated_clk _30_ en vss vss vdd vdd en_meta sky130_fd_sc_hd__dfrtp_1
x44 gated_clk en_meta en vss vss vdd vdd bias_on sky130_fd_sc_hd__dfrtp_1
x45 vss vss vdd vdd _30_ open_45_lo sky130_fd_sc_hd__conb_1
x46 clk _00_ vss vss vdd vdd gated_clk sky130_fd_sc_hd__dlclkp_1
.ends
