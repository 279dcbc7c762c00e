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

* Load the phases with the blocks they drive in the stage
.include $ROOT/spice/sa_core.spice
vrefp refp 0 1.3
vrefn refn 0 0.3
vinp inp 0 1.05
vinn inn 0 0.55
vzero zero 0 0
vone one 0 {vdd}
xmdac VDD VSS inp inn refp refn vcm vcmi sump sumn outp outn PHI1 PHI1B PHI1E PHI2 PHI2B
+ one zero zero zero zero zero mdac
xsa VDD VSS inp inn refp refn vcm vcmi PHI1 PHI1B PHI1E one zero zero zero one one
+ zero q qn ready sa_core
xcmfb VDD VSS outp outn vcmfb vcm vcmref PHI2B PHI2 cmfb
vcmref vcmref 0 0.9
rsump sump vcmi 1meg
rsumn sumn vcmi 1meg
routp outp vcm 10k
routn outn vcm 10k
rvcmfb vcmfb vcmref 1meg
cq q 0 5f
cqn qn 0 5f
cready ready 0 5f

.control
set num_threads=1
save VDD CLK DONE PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B
tran 10p 425n 0 50p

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

* Hold PHI2 past the sampling edge of a following stage on inverted CLK
let hold_margin_ns = phi2_fall_ns - phi1e_fall_ns - 0.5
echo "hold_margin_ns = $&hold_margin_ns"

* Time the 10 to 90 % edges of the loaded phases
meas tran early_fall_start when v(PHI1E)=high fall=1 td=clk_fall > /dev/null
meas tran early_rise_end when v(PHI1E)=high rise=1 td=clk_rise > /dev/null
meas tran track_fall_start when v(PHI1)=high fall=1 td=clk_fall > /dev/null
meas tran track_rise_end when v(PHI1)=high rise=1 td=clk_rise > /dev/null
meas tran track_b_rise_end when v(PHI1B)=high rise=1 td=clk_fall > /dev/null
meas tran track_b_rise_start when v(PHI1B)=low rise=1 td=clk_fall > /dev/null
meas tran track_b_fall_end when v(PHI1B)=low fall=1 td=clk_rise > /dev/null
meas tran amplify_rise_end when v(PHI2)=high rise=1 td=clk_fall > /dev/null
meas tran amplify_fall_start when v(PHI2)=high fall=1 td=clk_rise > /dev/null
meas tran amplify_b_fall_end when v(PHI2B)=low fall=1 td=clk_fall > /dev/null
meas tran amplify_b_rise_start when v(PHI2B)=low rise=1 td=clk_rise > /dev/null
let phi1e_fall_edge_ns = (early_off - early_fall_start) * 1e9
let phi1e_rise_edge_ns = (early_rise_end - early_on) * 1e9
let phi1_fall_edge_ns = (track_off - track_fall_start) * 1e9
let phi1_rise_edge_ns = (track_rise_end - track_on) * 1e9
let phi1b_rise_edge_ns = (track_b_rise_end - track_b_rise_start) * 1e9
let phi1b_fall_edge_ns = (track_b_fall_end - track_b_on) * 1e9
let phi2_rise_edge_ns = (amplify_rise_end - amplify_on) * 1e9
let phi2_fall_edge_ns = (amplify_off - amplify_fall_start) * 1e9
let phi2b_fall_edge_ns = (amplify_b_fall_end - amplify_b_on) * 1e9
let phi2b_rise_edge_ns = (amplify_b_off - amplify_b_rise_start) * 1e9
echo "phi1e_fall_edge_ns = $&phi1e_fall_edge_ns"
echo "phi1e_rise_edge_ns = $&phi1e_rise_edge_ns"
echo "phi1_fall_edge_ns = $&phi1_fall_edge_ns"
echo "phi1_rise_edge_ns = $&phi1_rise_edge_ns"
echo "phi1b_rise_edge_ns = $&phi1b_rise_edge_ns"
echo "phi1b_fall_edge_ns = $&phi1b_fall_edge_ns"
echo "phi2_rise_edge_ns = $&phi2_rise_edge_ns"
echo "phi2_fall_edge_ns = $&phi2_fall_edge_ns"
echo "phi2b_fall_edge_ns = $&phi2b_fall_edge_ns"
echo "phi2b_rise_edge_ns = $&phi2b_rise_edge_ns"
.endc

.end
