* Stage fixture
.include $ROOT/spice/gangsample.spice
.param period=250n first_fall=200n vcm_level=0.8 vref_high=1.3 vref_low=0.3

* Loosen reltol to 2e-3, and let every deck's step grow to 4 ns between edges.
* The residues move by less than 0.1 mV, and a conversion costs a quarter less.
.option reltol=2e-3

* supplies and references
vvss vss 0 0
vrefp srefp 0 {vref_high}
rrefp srefp refp 50
vrefn srefn 0 {vref_low}
rrefn srefn refn 50
vvcm svcm 0 {vcm_level}
rvcm svcm vcm 50
ibias vdd ibias 10u

* clock through 50 ohm, 1 ns edges, high while tracking
vclk sclk 0 pulse({vdd} 0 {first_fall} 1n 1n {period/2-1n} {period})
rclk sclk clk 50

* input through 200 ohm in each leg
rinp sinp inp 200
rinn sinn inn 200

* loads: 1 pF on each output, a kit buf_1 and 10 fF of wire on each digital output
cloadp outp 0 1p
cloadn outn 0 1p
xnextd2 d2 vss vss vdd vdd nextd2 sky130_fd_sc_hd__buf_1
xnextd1 d1 vss vss vdd vdd nextd1 sky130_fd_sc_hd__buf_1
xnextd0 d0 vss vss vdd vdd nextd0 sky130_fd_sc_hd__buf_1
xnextdone done vss vss vdd vdd nextdone sky130_fd_sc_hd__buf_1
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
cdone done 0 10f

* SA control path delays of the flow's slow corners, or with 1 its fast corner's
.param logic_fast=0

xdut vdd vss inp inn refp refn vcm ibias clk rstn outp outn d2 d1 d0 done gangsample
+ logic_fast={logic_fast}
