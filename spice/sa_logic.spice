* SA control logic, co-simulated

* The paths carry the routed control's delays from the flow (control note, Flow).
* By default they are those of the slow corners, the fastest READY-to-REQ path
* for the request and the slowest paths for the DAC bits and the code, so that
* the comparator is clocked as early as the logic allows against the DAC. With
* fast = 1 every path takes the fast corner's figures.
.subckt sa_logic VDD VSS RSTN PHI1 READY DEC REQ B2 B1 B0 B2N B1N B0N
+ UP1 UP2 UP3 DN1 DN2 DN3 D2 D1 D0 DONE fast=0

* Sense the inputs at half the supply
asense [RSTN PHI1 READY DEC] [rstn_d phi1_d ready_d dec_d] sense_bridge
.model sense_bridge adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p)

* Run sa_ctrl in Verilator
* Its own output delay stays at 10 ps, because at 1 ps the first output event
* is scheduled in the past and ngspice warns.
acontrol [rstn_d phi1_d ready_d dec_d]
+ [req_d b2_d b1_d b0_d b2n_d b1n_d b0n_d up1_d up2_d up3_d dn1_d dn2_d dn3_d
+ d2_d d1_d d0_d done_d] control_model
.model control_model d_cosim (simulation="$ROOT/build/sa_ctrl_cosim.so"
+ delay=10p)

* Delay each output by its path
areq req_d req_p request_path
ab2 b2_d b2_p bit_path
ab1 b1_d b1_p bit_path
ab0 b0_d b0_p bit_path
ab2n b2n_d b2n_p bit_path
ab1n b1n_d b1n_p bit_path
ab0n b0n_d b0n_p bit_path
aup1 up1_d up1_p code_path
aup2 up2_d up2_p code_path
aup3 up3_d up3_p code_path
adn1 dn1_d dn1_p code_path
adn2 dn2_d dn2_p code_path
adn3 dn3_d dn3_p code_path
ad2 d2_d d2_p code_path
ad1 d1_d d1_p code_path
ad0 d0_d d0_p code_path
adone done_d done_p code_path
.model request_path d_buffer (rise_delay={fast ? 0.577n : 1.760n}
+ fall_delay={fast ? 0.577n : 1.760n})
.model bit_path d_buffer (rise_delay={fast ? 0.799n : 2.631n}
+ fall_delay={fast ? 0.799n : 2.631n})
.model code_path d_buffer (rise_delay={fast ? 0.894n : 3.048n}
+ fall_delay={fast ? 0.894n : 3.048n})

* Drive the output cells
adrive [req_p b2_p b1_p b0_p b2n_p b1n_p b0n_p up1_p up2_p up3_p dn1_p dn2_p
+ dn3_p d2_p d1_p d0_p done_p]
+ [req_a b2_a b1_a b0_a b2n_a b1n_a b0n_a up1_a up2_a up3_a dn1_a dn2_a dn3_a
+ d2_a d1_a d0_a done_a] drive_bridge
.model drive_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p)

* Buffer every output with kit cells, each the smallest that drives its load
* The SA DAC bits drive one NAND2 and one NOR2 input of the reference-switch
* drivers (17 fF for bit 2, 9 fF for bits 1 and 0, Liberty pin capacitance)
* and get buf_2. The thermometer bits drive a NAND2_1 and a NOR2_1 input in the
* MDAC (5 fF) and get buf_1. The code and DONE leave the stage on buf_2.
xreq  req_a  VSS VSS VDD VDD REQ  sky130_fd_sc_hd__buf_2
xb2   b2_a   VSS VSS VDD VDD B2   sky130_fd_sc_hd__buf_2
xb1   b1_a   VSS VSS VDD VDD B1   sky130_fd_sc_hd__buf_2
xb0   b0_a   VSS VSS VDD VDD B0   sky130_fd_sc_hd__buf_2
xb2n  b2n_a  VSS VSS VDD VDD B2N  sky130_fd_sc_hd__buf_2
xb1n  b1n_a  VSS VSS VDD VDD B1N  sky130_fd_sc_hd__buf_2
xb0n  b0n_a  VSS VSS VDD VDD B0N  sky130_fd_sc_hd__buf_2
xup1  up1_a  VSS VSS VDD VDD UP1  sky130_fd_sc_hd__buf_1
xup2  up2_a  VSS VSS VDD VDD UP2  sky130_fd_sc_hd__buf_1
xup3  up3_a  VSS VSS VDD VDD UP3  sky130_fd_sc_hd__buf_1
xdn1  dn1_a  VSS VSS VDD VDD DN1  sky130_fd_sc_hd__buf_1
xdn2  dn2_a  VSS VSS VDD VDD DN2  sky130_fd_sc_hd__buf_1
xdn3  dn3_a  VSS VSS VDD VDD DN3  sky130_fd_sc_hd__buf_1
xd2   d2_a   VSS VSS VDD VDD D2   sky130_fd_sc_hd__buf_2
xd1   d1_a   VSS VSS VDD VDD D1   sky130_fd_sc_hd__buf_2
xd0   d0_a   VSS VSS VDD VDD D0   sky130_fd_sc_hd__buf_2
xdone done_a VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
.ends sa_logic
