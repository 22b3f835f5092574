Mustra buffer loop gain with the core on its output

.include ../cells/mustra_bias.spice
.include ../cells/mustra_vstart.spice
.include ../cells/mustra_comparator.spice

* supplies and references, the buffer on its own supply and its bias pin through a probe
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
vbuffer vdd_buffer 0 {vdd}
rbuffer vdd_buffer vdd_buf 0.2
vibuf ibuf ibuf_pin 0
iref vdd iref 1.5625u
riref vdd iref 1G
ciref iref 0 1p
vstart_source vstart_source 0 0.35
rstart vstart_source vstart 200
cstart vstart 0 10p

* switch gates, set by alter for each load
vfcap fcap_level 0 dc {vdd}
rfcap fcap_source fcap_b 500
vfdump fdump_level 0 dc 0
vfdump_on fdump_on_level 0 dc 1
rfdump fdump_source fdump_b 500
vscap scap_source 0 dc 0
rscap scap_source scap 500
vsdump sdump_source 0 dc {vdd}
rsdump sdump_source sdump 500
vrst rst_source 0 dc 0
rrst rst_source rst 500

* the fast gates are low at the bias's on-level, as the drive pulls them
bfcap fcap_source 0 v=v(von)+v(fcap_level)*(1-v(von)/{vdd})
bfdump fdump_source 0 v=v(von)*v(fdump_on_level)+v(fdump_level)*(1-v(von)/{vdd})

* cap held for the operating point only
vcap cap_source 0 dc 0.35
lcap cap_source cap 1G

* loop broken at the feedback pin: lbreak carries the operating point, cbreak drives the pin
lbreak dump fb 1G
cbreak fb break_source 1
vbreak break_source 0 dc 0 ac 1

* ratio trim at its nominal code 16
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim4 trim_high trim4 500
rtrim3 trim_low trim3 500
rtrim2 trim_low trim2 500
rtrim1 trim_low trim1 500
rtrim0 trim_low trim0 500

xbias vdd 0 iref vgn vcn vcp ibuf icmp von ivstart mustra_bias
xvstart vdd 0 vstart vstart_copy vstart_copy ivstart mustra_vstart
xcore vdd 0 vgn vcn vcp cap dump vstart_copy fcap_b fdump_b scap sdump rst trim4 trim3 trim2 trim1 trim0 mustra_core
xbuffer vdd_buf 0 cap dump fb ibuf_pin fdump_b mustra_buffer
cibuf ibuf 0 20f
xcomparator vdd 0 cap vstart_copy comp icmp mustra_comparator
ccomp comp 0 5f
cicmp icmp 0 20f

.csparam vdd_value={vdd}

.control
set noaskquit
set state = ( idle charge discharge )
let failures = 0
let pm_worst = 1000
foreach slot 1 2 3
  alter vfcap dc = $&vdd_value
  alter vfdump dc = 0
  alter vscap dc = 0
  alter vsdump dc = $&vdd_value
  alter vrst dc = 0
  alter vcap dc = 0.55
  if $slot = 1
    alter vrst dc = $&vdd_value
    alter vcap dc = 0.35
  end
  if $slot = 2
    alter vfcap dc = 0
    alter vfdump dc = $&vdd_value
  end
  if $slot = 3
    alter vscap dc = $&vdd_value
    alter vsdump dc = 0
  end
  ac dec 50 100k 10g
  let loop = -v(dump)/v(fb)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let ugf = -1
  let phase_ugf = -1000
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_phase when loop_db=0 fall=1
  if ugf lt 0 or phase_ugf lt -900
    let failures = failures + 1
  end
  let pm = 180 + phase_ugf
  if pm gt 180
    let pm = pm - 360
  end
  if pm lt pm_worst
    let pm_worst = pm
  end
  let ugf_mhz = ugf/1e6
  echo "pm_{$state[$slot]}_deg = $&pm"
  echo "unity_gain_{$state[$slot]}_mhz = $&ugf_mhz"

  * supply against the units that the bias pin's current sets: its diode, the tail's 3, the
  * pull-up's 7 and the 2 feeds, and in the charge the replica's 11, which then come from vdd
  op
  let supply = -i(vbuffer)*1e6
  let unit = -i(vibuf)*1e6
  let units = 13
  if $slot = 2
    let units = 24
  end
  let design = units*unit
  let error = supply - design
  echo "supply_{$state[$slot]}_ua = $&supply"
  echo "design_{$state[$slot]}_ua = $&design"
  set supply_$state[$slot] = $&supply
  set error_$state[$slot] = $&error
end

* idle again with the fast dump gate at 0 V instead of the on-level, which turns the replica
* switches' inverter and the supply switch fully off. The difference is their static current.
alter vfcap dc = $&vdd_value
alter vfdump dc = 0
alter vscap dc = 0
alter vsdump dc = $&vdd_value
alter vrst dc = $&vdd_value
alter vcap dc = 0.35
alter vfdump_on dc = 0
op
let off = -i(vbuffer)*1e6
let leak = $supply_idle - off
echo "supply_gate_off_ua = $&off"
echo "supply_leak_ua = $&leak"

* the replica runs short of its 11 units by design, so the states with the fast dump gate at
* the on-level, where a leak would show, are held to the units
let replica = $supply_charge - $supply_idle
echo "replica_ua = $&replica"
let worst = $error_idle
if abs($error_discharge) gt abs(worst)
  let worst = $error_discharge
end
echo "supply_error_ua = $&worst"

echo "measure_failures = $&failures"
if failures = 0
  echo "phase_margin_deg = $&pm_worst"
end
.endc

.end
