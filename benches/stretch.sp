Mustra core stretch, charge time over discharge time

.include ../cells/mustra_bias.spice
.include ../cells/mustra_buffer.spice
.include ../cells/mustra_drive.spice
.include ../cells/mustra_comparator.spice

* two charges, 4 and 8 ns, so that the switch offsets cancel in the difference
.param period=4n edge=50p
.param start_1=20n charge_1=4n hold_1=150n
.param start_2=200n charge_2=8n hold_2=290n
.param stop_time={start_2+charge_2+hold_2+20n}
.csparam vth={vdd/2} period_value={period} stop_time={stop_time}
.csparam start_1={start_1} start_2={start_2}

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
+ {start_2-edge/2} 0 {start_2+edge/2} {vdd} {start_2+charge_2-edge/2} {vdd} {start_2+charge_2+edge/2} 0)
rchg chg_source chg 50
vdis dis_source 0 pwl(0 0
+ {start_1+charge_1-edge/2} 0 {start_1+charge_1+edge/2} {vdd} {start_1+charge_1+hold_1-edge/2} {vdd} {start_1+charge_1+hold_1+edge/2} 0
+ {start_2+charge_2-edge/2} 0 {start_2+charge_2+edge/2} {vdd} {start_2+charge_2+hold_2-edge/2} {vdd} {start_2+charge_2+hold_2+edge/2} 0)
rdis dis_source dis 50
vrstc rstc_source 0 pwl(0 0
+ {start_1-edge/2} 0 {start_1+edge/2} {vdd} {start_1+charge_1+hold_1-edge/2} {vdd} {start_1+charge_1+hold_1+edge/2} 0
+ {start_2-edge/2} 0 {start_2+edge/2} {vdd} {start_2+charge_2+hold_2-edge/2} {vdd} {start_2+charge_2+hold_2+edge/2} 0)
rrstc rstc_source rstc_b 50

* core with its bias, buffer and drive
xbias vdd 0 iref vgn vcn vcp ibuf icmp mustra_bias
xcore vdd 0 vgn vcn vcp cap dump vstart fcap_b fdump_b scap sdump rst mustra_core
xbuffer vdd 0 cap dump ibuf mustra_buffer
xdrive vdd 0 chg dis rstc_b fcap_b fdump_b scap sdump rst mustra_drive

* comparator on cap, as in the whole circuit
xcomparator vdd 0 cap vstart comp icmp mustra_comparator
ccomp comp 0 5f

.control
save v(cap) v(fcap_b) v(scap)
tran 100p $&stop_time 0 100p
rusage time > stretch_cpu.txt

let failures = 0
foreach k 1 2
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
  let charge_time_$k = steer_off - steer_on
  let discharge_time_$k = crossing - slow_on
end

echo "measure_failures = $&failures"
if failures = 0
  let stretch_4ns = discharge_time_1/charge_time_1
  let stretch_8ns = discharge_time_2/charge_time_2
  let stretch = (discharge_time_2-discharge_time_1)/(charge_time_2-charge_time_1)
  let bin = period_value/stretch*1e12
  let charge_1_ns = charge_time_1*1e9
  let charge_2_ns = charge_time_2*1e9
  echo "charge_1_ns = $&charge_1_ns"
  echo "charge_2_ns = $&charge_2_ns"
  echo "stretch_4ns = $&stretch_4ns"
  echo "stretch_8ns = $&stretch_8ns"
  echo "stretch = $&stretch"
  echo "bin_ps = $&bin"
end
.endc

.end
