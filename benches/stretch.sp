Mustra core stretch, charge time over discharge time

.include ../cells/mustra_bias.spice
.include ../cells/mustra_vstart.spice
.include ../cells/mustra_buffer.spice
.include ../cells/mustra_drive.spice
.include ../cells/mustra_comparator.spice

* six charges over the input range; the bin comes from the two ends, so that the switch
* offsets cancel, and the others give the stretch's departure from a straight line
.param period=4n edge=50p
.param start_1=20n charge_1=4n hold_1=153n
.param start_2=192n charge_2=4.8n hold_2=178.6n
.param start_3=390.4n charge_3=5.6n hold_3=204.2n
.param start_4=615.2n charge_4=6.4n hold_4=229.8n
.param start_5=866.4n charge_5=7.2n hold_5=255.4n
.param start_6=1144n charge_6=8n hold_6=281n
.param stop_time=1448n
.csparam vth={vdd/2} period_value={period} stop_time={stop_time}
.csparam start_1={start_1} start_2={start_2} start_3={start_3} start_4={start_4} start_5={start_5} start_6={start_6}
.csparam charge_1={charge_1} charge_2={charge_2} charge_3={charge_3} charge_4={charge_4} charge_5={charge_5} charge_6={charge_6}

* supply and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
iref vdd iref 1.5625u
riref vdd iref 1G
ciref iref 0 1p
vstart_source vstart_source 0 0.35
rstart vstart_source vstart 200
cstart vstart 0 10p

* drive commands as the logic sets them
* the reset switch opens with the charge and closes when the discharge ends
vchg chg_source 0 pwl(0 0
+ {start_1-edge/2} 0 {start_1+edge/2} {vdd} {start_1+charge_1-edge/2} {vdd} {start_1+charge_1+edge/2} 0
+ {start_2-edge/2} 0 {start_2+edge/2} {vdd} {start_2+charge_2-edge/2} {vdd} {start_2+charge_2+edge/2} 0
+ {start_3-edge/2} 0 {start_3+edge/2} {vdd} {start_3+charge_3-edge/2} {vdd} {start_3+charge_3+edge/2} 0
+ {start_4-edge/2} 0 {start_4+edge/2} {vdd} {start_4+charge_4-edge/2} {vdd} {start_4+charge_4+edge/2} 0
+ {start_5-edge/2} 0 {start_5+edge/2} {vdd} {start_5+charge_5-edge/2} {vdd} {start_5+charge_5+edge/2} 0
+ {start_6-edge/2} 0 {start_6+edge/2} {vdd} {start_6+charge_6-edge/2} {vdd} {start_6+charge_6+edge/2} 0)
rchg chg_source chg 50
vdis dis_source 0 pwl(0 0
+ {start_1+charge_1-edge/2} 0 {start_1+charge_1+edge/2} {vdd} {start_1+charge_1+hold_1-edge/2} {vdd} {start_1+charge_1+hold_1+edge/2} 0
+ {start_2+charge_2-edge/2} 0 {start_2+charge_2+edge/2} {vdd} {start_2+charge_2+hold_2-edge/2} {vdd} {start_2+charge_2+hold_2+edge/2} 0
+ {start_3+charge_3-edge/2} 0 {start_3+charge_3+edge/2} {vdd} {start_3+charge_3+hold_3-edge/2} {vdd} {start_3+charge_3+hold_3+edge/2} 0
+ {start_4+charge_4-edge/2} 0 {start_4+charge_4+edge/2} {vdd} {start_4+charge_4+hold_4-edge/2} {vdd} {start_4+charge_4+hold_4+edge/2} 0
+ {start_5+charge_5-edge/2} 0 {start_5+charge_5+edge/2} {vdd} {start_5+charge_5+hold_5-edge/2} {vdd} {start_5+charge_5+hold_5+edge/2} 0
+ {start_6+charge_6-edge/2} 0 {start_6+charge_6+edge/2} {vdd} {start_6+charge_6+hold_6-edge/2} {vdd} {start_6+charge_6+hold_6+edge/2} 0)
rdis dis_source dis 50
vrstc rstc_source 0 pwl(0 0
+ {start_1-edge/2} 0 {start_1+edge/2} {vdd} {start_1+charge_1+hold_1-edge/2} {vdd} {start_1+charge_1+hold_1+edge/2} 0
+ {start_2-edge/2} 0 {start_2+edge/2} {vdd} {start_2+charge_2+hold_2-edge/2} {vdd} {start_2+charge_2+hold_2+edge/2} 0
+ {start_3-edge/2} 0 {start_3+edge/2} {vdd} {start_3+charge_3+hold_3-edge/2} {vdd} {start_3+charge_3+hold_3+edge/2} 0
+ {start_4-edge/2} 0 {start_4+edge/2} {vdd} {start_4+charge_4+hold_4-edge/2} {vdd} {start_4+charge_4+hold_4+edge/2} 0
+ {start_5-edge/2} 0 {start_5+edge/2} {vdd} {start_5+charge_5+hold_5-edge/2} {vdd} {start_5+charge_5+hold_5+edge/2} 0
+ {start_6-edge/2} 0 {start_6+edge/2} {vdd} {start_6+charge_6+hold_6-edge/2} {vdd} {start_6+charge_6+hold_6+edge/2} 0)
rrstc rstc_source rstc_b 50

* ratio trim at its nominal code 16
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim4 trim_high trim4 50
rtrim3 trim_low trim3 50
rtrim2 trim_low trim2 50
rtrim1 trim_low trim1 50
rtrim0 trim_low trim0 50

* core with its bias, buffer and drive
xbias vdd 0 iref vgn vcn vcp ibuf icmp von ivstart mustra_bias
xvstart vdd 0 vstart vstart_copy vstart_copy ivstart mustra_vstart
xcore vdd 0 vgn vcn vcp cap dump vstart_copy fcap_b fdump_b scap sdump rst trim4 trim3 trim2 trim1 trim0 mustra_core
xbuffer vdd 0 cap dump dump ibuf fdump_b mustra_buffer
xdrive vdd 0 chg dis rstc_b fcap_b fdump_b scap sdump rst von mustra_drive

* comparator on cap, as in the whole circuit
xcomparator vdd 0 cap vstart_copy comp icmp mustra_comparator
ccomp comp 0 5f

.option klu
.control
save v(cap) v(fcap_b) v(scap)
tran 100p $&stop_time 0 400p
rusage time > stretch_cpu.txt

* the fit takes each charge window as programmed, because the drive delays every window alike;
* the steered windows must match them within 30 ps
let failures = 0
let window_low = 1
let window_high = -1
let sum_c = 0
let sum_d = 0
let sum_cc = 0
let sum_cd = 0
foreach k 1 2 3 4 5 6
  let start = start_$k
  let window_open = start - 2n
  let steer_on = -1
  let steer_off = -1
  let slow_on = -1
  let crossing = -1
  meas tran steer_on when v(fcap_b)=$&vth fall=1 td=$&window_open
  meas tran steer_off when v(fcap_b)=$&vth rise=1 td=$&start
  meas tran slow_on when v(scap)=$&vth rise=1 td=$&start
  meas tran crossing when v(cap)=0.35 fall=1 td=$&slow_on
  if steer_on lt 0 or steer_off lt steer_on or slow_on lt 0 or crossing lt slow_on
    let failures = failures + 1
  end
  let window_error = steer_off - steer_on - charge_$k
  if window_error lt window_low
    let window_low = window_error
  end
  if window_error gt window_high
    let window_high = window_error
  end
  let steered_$k = steer_off - steer_on
  let charge_time = charge_$k
  let discharge_time = crossing - slow_on
  let charge_time_$k = charge_time
  let discharge_time_$k = discharge_time
  let sum_c = sum_c + charge_time
  let sum_d = sum_d + discharge_time
  let sum_cc = sum_cc + charge_time*charge_time
  let sum_cd = sum_cd + charge_time*discharge_time
end

if window_high - window_low gt 30p
  let failures = failures + 1
end
echo "measure_failures = $&failures"
if failures = 0
  let stretch_4ns = discharge_time_1/steered_1
  let stretch_8ns = discharge_time_6/steered_6
  let window_spread = (window_high - window_low)*1e12
  let stretch = (discharge_time_6-discharge_time_1)/(charge_time_6-charge_time_1)
  let bin = period_value/stretch*1e12

* straight line through the six, and each discharge time's distance from it in periods,
* which is in bins of the input
  let fit_slope = (6*sum_cd-sum_c*sum_d)/(6*sum_cc-sum_c*sum_c)
  let fit_offset = (sum_d-fit_slope*sum_c)/6
  let above = -1
  let below = 1
  foreach k 1 2 3 4 5 6
    let charge_time = charge_time_$k
    let discharge_time = discharge_time_$k
    let residual = (discharge_time-fit_offset-fit_slope*charge_time)/period_value
    if residual gt above
      let above = residual
    end
    if residual lt below
      let below = residual
    end
  end
  echo "stretch_4ns = $&stretch_4ns"
  echo "stretch_8ns = $&stretch_8ns"
  echo "stretch = $&stretch"
  echo "steer_window_spread_ps = $&window_spread"
  echo "bin_ps = $&bin"
  echo "line_above_lsb = $&above"
  echo "line_below_lsb = $&below"
end
.endc

.end
