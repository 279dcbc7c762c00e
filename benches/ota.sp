OTA differential gain at the output extremes

* supplies, reference and bias
vdd VDD 0 {vdd}
vss VSS 0 0
ibias VDD IBIAS 10u
vcm VCM 0 0.8
xbias VDD VSS IBIAS VCMI VBN VCMREF VBP VBPC VBNC bias

* amplifier with its CMFB in the amplify phase, 1 pF next-stage load
xdut VDD VSS INP INN OUTP OUTN VCMFB VBP VBPC VBNC ota
xcmfb VDD VSS OUTP OUTN VCMFB VCM VCMREF RST RSTB cmfb
vrst RST 0 0
vrstb RSTB 0 {vdd}
cloadp OUTP 0 1p
cloadn OUTN 0 1p

* differential loop, closed at DC and open at the measurement frequency
vtarget TARGET 0 -1
eerror ERROR 0 value={-(v(OUTP)-v(OUTN)-v(TARGET))}
rloop ERROR DIFF 1e12
cloop DIFF STIM 1
vstim STIM 0 dc 0 ac 1
einp INP VCMI DIFF 0 0.5
einn INN VCMI DIFF 0 -0.5

* output common mode held at VCM through the hold node
* The open CMFB switches leak picoamps into VCMFB, so this tie is 1 Mohm rather than 1 Tohm.
ecm CMSET 0 value={v(VCMREF)+100*((v(OUTP)+v(OUTN))/2-v(VCM))}
rcm CMSET VCMFB 1e6

.control
set num_threads=1
set devices = ( xmtail.msky130_fd_pr__pfet_01v8 xminp.msky130_fd_pr__pfet_01v8_lvt xmpcp.msky130_fd_pr__pfet_01v8_lvt
+ xmncp.msky130_fd_pr__nfet_01v8 xmloadp.msky130_fd_pr__nfet_01v8 xmsensep.msky130_fd_pr__nfet_01v8_lvt
+ xmdrvp.msky130_fd_pr__nfet_01v8_lvt xmsrcp.msky130_fd_pr__pfet_01v8 xminn.msky130_fd_pr__pfet_01v8_lvt
+ xmpcn.msky130_fd_pr__pfet_01v8_lvt xmncn.msky130_fd_pr__nfet_01v8 xmloadn.msky130_fd_pr__nfet_01v8
+ xmsensen.msky130_fd_pr__nfet_01v8_lvt xmdrvn.msky130_fd_pr__nfet_01v8_lvt xmsrcn.msky130_fd_pr__pfet_01v8
+ xmsdiode.msky130_fd_pr__pfet_01v8_lvt xmsmirror.msky130_fd_pr__pfet_01v8_lvt xmldiode.msky130_fd_pr__nfet_01v8 )
let out_of_saturation = vector(18) * 0
let gains = vector(2) * 0
let point = 0

* force OUTP to 0.3 V, then to 1.3 V
foreach target -1 1
  alter vtarget dc = $target
  op
  echo operating point: OUTP $&v(OUTP) V, OUTN $&v(OUTN) V

* flag every device with less than 50 mV above its saturation voltage
  let index = 0
  foreach device $devices
    let vds = abs(@m.xdut.{$device}[vds])
    let vdsat = abs(@m.xdut.{$device}[vdsat])
    if vds < vdsat + 0.05
      let out_of_saturation[index] = 1
      echo out of saturation: $device vds $&vds vdsat $&vdsat
    end
    let index = index + 1
  end

* take the gain three decades below the dominant pole
  ac lin 1 10 10
  let gains[point] = db(mag(v(OUTP)-v(OUTN)))
  let point = point + 1
end

* report the figures
let gain_low = gains[0]
let gain_high = gains[1]
let unsaturated = mean(out_of_saturation) * length(out_of_saturation)
echo gain_low_db = $&gain_low
echo gain_high_db = $&gain_high
echo unsaturated_devices = $&unsaturated
.endc
.end
