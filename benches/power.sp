* Power: mean supply current over four whole cycles
.include fixture.inc

* supply and reset
vvdd vdd 0 {vdd}
vrstn rstn 0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd})

* one level each cycle from the first conversion after reset (700 ns)
.param t0=580n
.param l0=0.30 l1=-0.60 l2=0.90 l3=-0.10
vinp sinp 0 pwl(0 {vcm_level+l0/2} {t0+1*period} {vcm_level+l0/2} {t0+1*period+1n} {vcm_level+l1/2}
+ {t0+2*period} {vcm_level+l1/2} {t0+2*period+1n} {vcm_level+l2/2} {t0+3*period} {vcm_level+l2/2} {t0+3*period+1n} {vcm_level+l3/2})
vinn sinn 0 pwl(0 {vcm_level-l0/2} {t0+1*period} {vcm_level-l0/2} {t0+1*period+1n} {vcm_level-l1/2}
+ {t0+2*period} {vcm_level-l1/2} {t0+2*period+1n} {vcm_level-l2/2} {t0+3*period} {vcm_level-l2/2} {t0+3*period+1n} {vcm_level-l3/2})

* mean supply and reference power over four whole cycles
bsupply supply_power 0 v='-1e3*v(vdd)*i(vvdd)'
breference reference_power 0 v='-1e6*(v(srefp)*i(vrefp)+v(srefn)*i(vrefn))'
.meas tran supply_mw avg v(supply_power) from=700n to=1700n
.meas tran reference_uw avg v(reference_power) from=700n to=1700n

.save v(supply_power) v(reference_power) v(clk)
.option klu
.tran 1n 1.75u 0 4n

.control
set num_threads=1
run
.endc
.end
