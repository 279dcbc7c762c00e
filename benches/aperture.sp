* Aperture: SA and MDAC samples of a 1.9 MHz full-scale sine
.include fixture.inc

* supply and reset
vvdd vdd 0 {vdd}
vrstn rstn 0 pwl(0 0 {2*period} 0 {2*period+1n} {vdd})

* full-scale sine at 1.9 MHz
.param frequency=1.9meg amplitude=1.0
vinp sinp 0 sin({vcm_level} {amplitude/2} {frequency})
vinn sinn 0 sin({vcm_level} {-amplitude/2} {frequency})

* The measurement reads the SA sample on the top plates where the first comparator clock
* leaves 5 % of the supply, after they have settled to the first code and before the
* comparator's kickback, which has begun by the clock's 50 % crossing.
.save v(vdd) v(rstn) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn) v(xdut.ckc) v(xdut.ready) v(xdut.xsa.topp) v(xdut.xsa.topn) v(clk)
.option klu
.tran 1n 4.6u 0 4n

.control
set num_threads=1
run
write aperture.raw v(vdd) v(rstn) v(sinp) v(sinn) v(srefp) v(srefn) v(xdut.phi1e) v(xdut.phi2) v(d2) v(d1) v(d0) v(outp) v(outn) v(xdut.ckc) v(xdut.ready) v(xdut.xsa.topp) v(xdut.xsa.topn) v(clk)
rusage time
.endc
.end
