clkgen phase timing and non-overlap

* Supplies
vdd VDD 0 {vdd}
vss VSS 0 0
vcmi vcmi 0 0.55
vcm vcm 0 0.8

* Clock through 50 ohm, falling at 20.5 ns, then every 250 ns
vclk clk_source 0 pulse({vdd} 0 20n 1n 1n 124n 250n)
rclk clk_source CLK 50

* DONE 26 ns after each CLK fall, low again 3 ns after CLK rises
vdone done_source 0 pulse(0 {vdd} 46.4n 0.2n 0.2n 102n 250n)
rdone done_source DONE 200

xdut VDD VSS CLK DONE PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B clkgen

* Top-plate switches on PHI1E: 60 um for each MDAC side, 12 um for each SA side
xtop1 vcmi PHI1E vcmi VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0.0048 nrs=0.0048
xtop2 vcmi PHI1E vcmi VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0.0048 nrs=0.0048
xtop3 vcmi PHI1E vcmi VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024
xtop4 vcmi PHI1E vcmi VSS sky130_fd_pr__nfet_01v8 L=0.15 W=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024

* Sampler gates on PHI1 and PHI1B, sized like the top-plate switches (the kit's
* lvt PMOS starts at L = 0.35 um)
xin1 vcm PHI1 vcm VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0.0048 nrs=0.0048
xin2 vcm PHI1 vcm VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0.0048 nrs=0.0048
xin3 vcm PHI1 vcm VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024
xin4 vcm PHI1 vcm VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024
xip1 vcm PHI1B vcm VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=60 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0.0048 nrs=0.0048
xip2 vcm PHI1B vcm VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=60 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0.0048 nrs=0.0048
xip3 vcm PHI1B vcm VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024
xip4 vcm PHI1B vcm VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024

* MDAC reference and reset switches on PHI2 and PHI2B, 60 um for each side
xref1 vcm PHI2 vcm VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0.0048 nrs=0.0048
xref2 vcm PHI2 vcm VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0.0048 nrs=0.0048
xref3 vcm PHI2B vcm VDD sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0.0048 nrs=0.0048
xref4 vcm PHI2B vcm VDD sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48 nrd=0.0048 nrs=0.0048

* PHI1EB has no switch yet, so it carries a placeholder load
cearly PHI1EB VSS 100f

.control
set num_threads=1
save VDD CLK DONE PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B
tran 10p 660n 0 20p

* Find the second clock period
let half = mean(v(VDD)) / 2
let low = mean(v(VDD)) / 10
let high = mean(v(VDD)) - low
meas tran clk_fall when v(CLK)=half fall=2 > /dev/null
meas tran clk_rise when v(CLK)=half rise=2 > /dev/null

* Time every edge at half the supply
meas tran early_fall when v(PHI1E)=half fall=1 td=clk_fall > /dev/null
meas tran track_fall when v(PHI1)=half fall=1 td=clk_fall > /dev/null
meas tran amplify_rise when v(PHI2)=half rise=1 td=clk_fall > /dev/null
meas tran amplify_fall when v(PHI2)=half fall=1 td=clk_rise > /dev/null
meas tran track_rise when v(PHI1)=half rise=1 td=clk_rise > /dev/null
meas tran early_rise when v(PHI1E)=half rise=1 td=clk_rise > /dev/null

* Take the gaps between 10 % and 90 % crossings, so both switches are off
meas tran amplify_off when v(PHI2)=low fall=1 td=clk_rise > /dev/null
meas tran amplify_b_off when v(PHI2B)=high rise=1 td=clk_rise > /dev/null
meas tran track_on when v(PHI1)=low rise=1 td=clk_rise > /dev/null
meas tran early_on when v(PHI1E)=low rise=1 td=clk_rise > /dev/null
meas tran track_b_on when v(PHI1B)=high fall=1 td=clk_rise > /dev/null
meas tran early_b_on when v(PHI1EB)=high fall=1 td=clk_rise > /dev/null
meas tran track_off when v(PHI1)=low fall=1 td=clk_fall > /dev/null
meas tran early_off when v(PHI1E)=low fall=1 td=clk_fall > /dev/null
meas tran track_b_off when v(PHI1B)=high rise=1 td=clk_fall > /dev/null
meas tran early_b_off when v(PHI1EB)=high rise=1 td=clk_fall > /dev/null
meas tran amplify_on when v(PHI2)=low rise=1 td=clk_fall > /dev/null
meas tran amplify_b_on when v(PHI2B)=high fall=1 td=clk_fall > /dev/null

let phi1e_fall_ns = (early_fall - clk_fall) * 1e9
let phi1_fall_ns = (track_fall - clk_fall) * 1e9
let phi2_rise_ns = (amplify_rise - clk_fall) * 1e9
let phi2_fall_ns = (amplify_fall - clk_rise) * 1e9
let phi1_rise_ns = (track_rise - clk_rise) * 1e9
let phi1e_rise_ns = (early_rise - clk_rise) * 1e9

* Keep the smallest gap of the phases and of their complements
* (the minimum of a and b is written as (a + b - |a - b|) / 2)
let on = (track_on + early_on - abs(track_on - early_on)) / 2
let on_b = (track_b_on + early_b_on - abs(track_b_on - early_b_on)) / 2
let first = on - amplify_off
let second = on_b - amplify_b_off
let gap_phi2_phi1_ns = (first + second - abs(first - second)) / 2 * 1e9
let off = (track_off + early_off + abs(track_off - early_off)) / 2
let off_b = (track_b_off + early_b_off + abs(track_b_off - early_b_off)) / 2
let first = amplify_on - off
let second = amplify_b_on - off_b
let gap_phi1_phi2_ns = (first + second - abs(first - second)) / 2 * 1e9

echo "phi1e_fall_ns = $&phi1e_fall_ns"
echo "phi1_fall_ns = $&phi1_fall_ns"
echo "phi2_rise_ns = $&phi2_rise_ns"
echo "phi2_fall_ns = $&phi2_fall_ns"
echo "phi1_rise_ns = $&phi1_rise_ns"
echo "phi1e_rise_ns = $&phi1e_rise_ns"
echo "gap_phi2_phi1_ns = $&gap_phi2_phi1_ns"
echo "gap_phi1_phi2_ns = $&gap_phi1_phi2_ns"
.endc

.end
