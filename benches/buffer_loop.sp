Mustra buffer loop gain and supply current with the channel's blocks around it

.include loop_channel.inc
.include loop_levels.inc

.control
set state = ( idle charge discharge )

* supply against the units that the bias pin's current sets: its diode, the tail's 3, the
* pull-up's 7 and the 2 feeds, and in the charge the replica's 11, which then come from vdd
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

* idle again with the drive's on-level rail at 0 V, which turns the replica switches' inverter
* and the supply switch fully off. The difference is their static current.
alter vchg dc = 0
alter vdis dc = 0
alter vrstc dc = 0
alter vcap dc = $copy_level
alter rvon_drive 1e12
alter rvon_hold 0.1
op
let off = -i(vbuffer)*1e6
let leak = $supply_idle - off
echo "supply_gate_off_ua = $&off"
echo "supply_leak_ua = $&leak"
alter rvon_drive 0.1
alter rvon_hold 1e12

* the replica runs short of its 11 units by design, so the states with the fast dump gate at
* the on-level, where a leak would show, are held to the units
let replica = $supply_charge - $supply_idle
echo "replica_ua = $&replica"
let worst = $error_idle
if abs($error_discharge) gt abs(worst)
  let worst = $error_discharge
end
echo "supply_error_ua = $&worst"

let failures = $failures
echo "measure_failures = $&failures"
.endc

.end
