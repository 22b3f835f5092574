Mustra buffer loop stability, tracking and DUMP during the charge, on the channel's blocks

.include loop_channel.inc
.include loop_levels.inc

.control

* tracking over the swing, each load, reset switch open
* a 50 mV grid holds both ends and 0.75 V, where the error peaks; 10 mV gave the same worst
* error at 2.5 times the cpu, most of it in each point's operating point
set tracking85 = 0
set tracking75 = 0
alter vrstc dc = $&vdd_value
foreach slot 1 2 3
  alter vchg dc = 0
  alter vdis dc = 0
  if $slot = 2
    alter vchg dc = $&vdd_value
  end
  if $slot = 3
    alter vdis dc = $&vdd_value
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

* the copy's loop, broken at its feedback pin, on each load with the buffer's loop closed
* idle has the reset switch closed and cap at the copy, the other loads hold cap near mid-swing
set state = ( idle charge discharge )
alter rcopy_feedback 1e12
alter ccopy_break 1
alter @vcopy_break[acmag] = 1
foreach slot 1 2 3
  alter vchg dc = 0
  alter vdis dc = 0
  alter vrstc dc = $&vdd_value
  alter vcap dc = 0.55
  if $slot = 1
    alter vrstc dc = 0
    alter vcap dc = $copy_level
  end
  if $slot = 2
    alter vchg dc = $&vdd_value
  end
  if $slot = 3
    alter vdis dc = $&vdd_value
  end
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
end

rusage time > stability_cpu.txt
shell sed -n s/^Total.analysis.time..seconds./analysis_cpu_s/p stability_cpu.txt

* worst of the copy's loads, printed only when every measure above succeeded. The buffer's
* phase margin comes from scripts/loop_gain.py.
let failures = $failures
let copy_pm_worst = $copy_pm_idle
if $copy_pm_charge lt copy_pm_worst
  let copy_pm_worst = $copy_pm_charge
end
if $copy_pm_discharge lt copy_pm_worst
  let copy_pm_worst = $copy_pm_discharge
end
echo "measure_failures = $&failures"
if failures = 0
  echo "copy_phase_margin_deg = $&copy_pm_worst"
end
.endc

.end
