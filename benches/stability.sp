Mustra buffer loop stability, tracking and DUMP during the charge, on the core

.include ../cells/mustra_bias.spice
.include ../cells/mustra_vstart.spice
.include ../cells/mustra_core.spice
.include ../cells/mustra_buffer.spice
.include ../cells/mustra_comparator.spice

* switch gates are set by alter for the ac and dc analyses
* the transient gates overlap by 130 ps, as the drive makes them, so that no source floats
.param edge=50p overlap=130p start=20n charge=8n stop_time=45n
.param charge_end={start+charge}
.csparam vth={vdd/2} vdd_value={vdd} start={start} charge={charge} stop_time={stop_time}

* supplies, the buffer on its own so that its current can be read
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
vbuffer vdd_buffer 0 {vdd}
rbuffer vdd_buffer vdd_buf 0.2

* references
iref vdd iref 1.5625u
riref vdd iref 1G
ciref iref 0 1p
vstart_source vstart_source 0 0.35
rstart vstart_source vstart 200
cstart vstart 0 10p

* switch gates
* idle with the reset switch closed until start, one 8 ns charge, then the discharge
vfcap fcap_level 0 dc {vdd} pwl(0 {vdd} {start-edge/2} {vdd} {start+edge/2} 0
+ {charge_end+overlap-edge/2} 0 {charge_end+overlap+edge/2} {vdd})
rfcap fcap_source fcap_b 500
vfdump fdump_level 0 dc 0 pwl(0 0 {start+overlap-edge/2} 0 {start+overlap+edge/2} {vdd}
+ {charge_end-edge/2} {vdd} {charge_end+edge/2} 0)
rfdump fdump_source fdump_b 500
* the fast gates are low at the bias's on-level, as the drive pulls them
bfcap fcap_source 0 v=v(von)+v(fcap_level)*(1-v(von)/{vdd})
bfdump fdump_source 0 v=v(von)+v(fdump_level)*(1-v(von)/{vdd})
vscap scap_source 0 dc 0 pwl(0 0 {charge_end-edge/2} 0 {charge_end+edge/2} {vdd})
rscap scap_source scap 500
vsdump sdump_source 0 dc {vdd} pwl(0 {vdd} {charge_end+overlap-edge/2} {vdd} {charge_end+overlap+edge/2} 0)
rsdump sdump_source sdump 500
vrst rst_source 0 dc {vdd} pwl(0 {vdd} {start-edge/2} {vdd} {start+edge/2} 0)
rrst rst_source rst 500

* cap hold
* 1 GH sets cap's operating point and leaves it floating above a few hz, as the core does.
* Its current does not change measurably in the transient.
vcap cap_source 0 dc 0.35
lcap cap_source cap_hold 1G
rcap_hold cap_hold cap 0.1

* loop break at the buffer's feedback pin
* rfeedback is the wire from dump to fb, opened for the ac analysis, where lbreak carries the
* operating point to the pin and cbreak drives it. Outside the ac analysis cbreak is made negligible.
rfeedback dump fb 0.1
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

* copy of vstart, its loop broken at its feedback pin in the same way
rcopy_feedback vstart_copy copy_fb 0.1
lcopy_break vstart_copy copy_fb 1G
ccopy_break copy_fb copy_break_source 1
vcopy_break copy_break_source 0 dc 0 ac 1

* core with its bias, the copy of vstart and the buffer
xbias vdd 0 iref vgn vcn vcp ibuf icmp von ivstart mustra_bias
xvstart vdd 0 vstart vstart_copy copy_fb ivstart mustra_vstart
xcore vdd 0 vgn vcn vcp cap dump vstart_copy fcap_b fdump_b scap sdump rst trim4 trim3 trim2 trim1 trim0 mustra_core
xbuffer vdd_buf 0 cap dump fb ibuf fdump_b mustra_buffer
cibuf ibuf 0 20f
cicmp icmp 0 20f
civstart ivstart 0 20f
ccopy vstart_copy 0 20f

* comparator on cap, as in the whole circuit
xcomparator vdd 0 cap vstart_copy comp icmp mustra_comparator
ccomp comp 0 5f

.control
set noaskquit
set failures = 0

* loop gain with the loop broken at the pair's feedback gate
* idle has the reset switch closed and cap at vstart, the other loads hold cap near mid-swing
alter rfeedback 1e12
alter ccopy_break 1e-21
set state = ( idle charge discharge )

* the idle cap sits at the copy's level, so that the hold carries no current through the
* reset switch
op
let copy_level = v(vstart_copy)
set copy_level = $&copy_level
foreach slot 1 2 3
  alter vfcap dc = $&vdd_value
  alter vfdump dc = 0
  alter vscap dc = 0
  alter vsdump dc = $&vdd_value
  alter vrst dc = 0
  alter vcap dc = 0.55
  if $slot = 1
    alter vrst dc = $&vdd_value
    alter vcap dc = $copy_level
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
    set failures = "$failures + 1"
  end
  let pm = 180 + phase_ugf
  if pm gt 180
    let pm = pm - 360
  end
  let ugf_mhz = ugf/1e6
  set pm_$state[$slot] = $&pm
  echo "pm_{$state[$slot]}_deg = $&pm"
  echo "unity_gain_{$state[$slot]}_mhz = $&ugf_mhz"

* the copy's loop on the same load, with the buffer's loop closed
  alter rfeedback 0.1
  alter cbreak 1e-21
  alter rcopy_feedback 1e12
  alter ccopy_break 1
  ac dec 50 100k 10g
  let loop = -v(vstart_copy)/v(copy_fb)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  let ugf = -1
  let phase_ugf = -1000
  meas ac ugf when loop_db=0 fall=1
  meas ac phase_ugf find loop_phase when loop_db=0 fall=1
  if ugf lt 0 or phase_ugf lt -900
    set failures = "$failures + 1"
  end
  let pm = 180 + phase_ugf
  if pm gt 180
    let pm = pm - 360
  end
  let ugf_mhz = ugf/1e6
  set copy_pm_$state[$slot] = $&pm
  echo "copy_pm_{$state[$slot]}_deg = $&pm"
  echo "copy_unity_gain_{$state[$slot]}_mhz = $&ugf_mhz"
  alter rfeedback 1e12
  alter cbreak 1
  alter rcopy_feedback 0.1
  alter ccopy_break 1e-21
end

* tracking over the swing, each load, reset switch open
* a 50 mV grid holds both ends and 0.75 V, where the error peaks; 10 mV gave the same worst
* error at 2.5 times the cpu, most of it in each point's operating point
set tracking85 = 0
set tracking75 = 0
alter rfeedback 0.1
alter cbreak 1e-21
alter vrst dc = 0
foreach slot 1 2 3
  alter vfcap dc = $&vdd_value
  alter vfdump dc = 0
  alter vscap dc = 0
  alter vsdump dc = $&vdd_value
  if $slot = 2
    alter vfcap dc = 0
    alter vfdump dc = $&vdd_value
  end
  if $slot = 3
    alter vscap dc = $&vdd_value
    alter vsdump dc = 0
  end
  dc vcap 0.30 0.85 0.05
  let error = abs(v(dump)-v(cap))*1000
  let error85 = -1
  let error75 = -1
  meas dc error85 max error from=0.30 to=0.85
  meas dc error75 max error from=0.30 to=0.75
  if error85 lt 0 or error75 lt 0
    set failures = "$failures + 1"
  end
  if error85 gt $tracking85
    set tracking85 = $&error85
  end
  if error75 gt $tracking75
    set tracking75 = $&error75
  end
end
echo "tracking_error_mv = $tracking85"
echo "tracking_error_075_mv = $tracking75"

* dump during a charge
* cap is left to the core: the fast current ramps it from vstart for 8 ns, then the slow
* current takes over. The lag at the end of a 4 ns charge is read 4 ns into this one.
alter vfcap dc = $&vdd_value
alter vfdump dc = 0
alter vscap dc = 0
alter vsdump dc = $&vdd_value
alter vrst dc = $&vdd_value
alter vcap dc = $copy_level
* the transient leaves cap to the reset switch. A 1 GH hold that carries even a small current
* stops the first time step.
alter rcap_hold 1e12
save v(cap) v(dump) v(fcap_b) v(fdump_b) i(vbuffer)
tran 10p $&stop_time 0 20p
let lag = (v(dump)-v(cap))*1000
let supply = -i(vbuffer)*1e6
let steer_on = -1
let steer_off = -1
meas tran steer_on when v(fcap_b)=$&vth fall=1
meas tran steer_off when v(fdump_b)=$&vth fall=1 td=$&steer_on
if steer_on lt 0 or steer_off lt steer_on
  set failures = "$failures + 1"
  let steer_on = start
  let steer_off = start + charge
end
let short_end = steer_on + 4n
let late = steer_off + 4n
let settled = steer_off + 15n
let dip = 1
let lag_short = 1
let lag_end = 1
let peak = -1
let lag_late = 1e3
let buffer_current = -1
let cap_end = -1
meas tran dip min lag from=$&steer_on to=$&steer_off
meas tran lag_short find lag at=$&short_end
meas tran lag_end find lag at=$&steer_off
meas tran peak max lag from=$&steer_off to=$&settled
meas tran lag_late max lag from=$&late to=$&settled
meas tran buffer_current avg supply from=5n to=19n
meas tran cap_end find v(cap) at=$&steer_off
if dip gt 0 or lag_short gt 999 or lag_end gt 999 or peak lt 0 or lag_late gt 999 or buffer_current lt 0 or cap_end lt 0
  set failures = "$failures + 1"
end
echo "dump_dip_charge_mv = $&dip"
echo "dump_lag_4ns_charge_mv = $&lag_short"
echo "dump_lag_end_charge_mv = $&lag_end"
echo "dump_peak_after_charge_mv = $&peak"
echo "dump_error_4ns_after_mv = $&lag_late"
echo "cap_end_charge_v = $&cap_end"
echo "buffer_current_ua = $&buffer_current"

rusage time > stability_cpu.txt
shell sed -n s/^Total.analysis.time..seconds./analysis_cpu_s/p stability_cpu.txt

* worst phase margin, printed only when every measure above succeeded
let failures = $failures
let pm_worst = $pm_idle
if $pm_charge lt pm_worst
  let pm_worst = $pm_charge
end
if $pm_discharge lt pm_worst
  let pm_worst = $pm_discharge
end
let copy_pm_worst = $copy_pm_idle
if $copy_pm_charge lt copy_pm_worst
  let copy_pm_worst = $copy_pm_charge
end
if $copy_pm_discharge lt copy_pm_worst
  let copy_pm_worst = $copy_pm_discharge
end
echo "measure_failures = $&failures"
if failures = 0
  echo "phase_margin_deg = $&pm_worst"
  echo "copy_phase_margin_deg = $&copy_pm_worst"
end
.endc

.end
