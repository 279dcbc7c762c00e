* SA control logic, co-simulated

* logic_delay is the path delay of one READY edge to the outputs. It sits in
* the input bridge, so DEC and READY keep their order through it, and the
* default is the slow-corner Liberty figure until the flow reports its own.
.subckt sa_logic VDD VSS RSTN PHI1 READY DEC REQ B2 B1 B0 B2N B1N B0N
+ UP1 UP2 UP3 DN1 DN2 DN3 D2 D1 D0 DONE logic_delay=1n

* Sense the inputs at half the supply
asense [RSTN PHI1 READY DEC] [rstn_d phi1_d ready_d dec_d] sense_bridge
.model sense_bridge adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay={logic_delay} fall_delay={logic_delay})

* Run sa_ctrl in Verilator
* Its own output delay stays at 10 ps, because at 1 ps the first output event
* is scheduled in the past and ngspice warns.
acontrol [rstn_d phi1_d ready_d dec_d]
+ [req_d b2_d b1_d b0_d b2n_d b1n_d b0n_d up1_d up2_d up3_d dn1_d dn2_d dn3_d
+ d2_d d1_d d0_d done_d] control_model
.model control_model d_cosim (simulation="$ROOT/build/sa_ctrl_cosim.so"
+ delay=10p)

* Drive the output cells
adrive [req_d b2_d b1_d b0_d b2n_d b1n_d b0n_d up1_d up2_d up3_d dn1_d dn2_d
+ dn3_d d2_d d1_d d0_d done_d]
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
