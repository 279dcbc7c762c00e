* Sine: one segment of a coherent full-scale sine through the whole stage
.include $ROOT/benches/fixture.inc

* supply and reset
vvdd vdd 0 {vdd}
vrstn rstn 0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd})

* coherent sine, amplitude in units of Vref, phase in degrees at the segment's place
.param frequency=@FREQUENCY@ amplitude=@AMPLITUDE@ phase=@PHASE@
vinp sinp 0 sin({vcm_level} {amplitude*(vref_high-vref_low)/2} {frequency} 0 0 {phase})
vinn sinn 0 sin({vcm_level} {-amplitude*(vref_high-vref_low)/2} {frequency} 0 0 {phase})

.save v(vdd) v(rstn) v(clk) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn)
.option klu@OPTIONS@
.tran @STEP@ @STOP@ 0 @STEP_LIMIT@

.control
set num_threads=1
run
write @RAW@ v(vdd) v(rstn) v(clk) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn)
rusage time
.endc
.end
