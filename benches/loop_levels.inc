.csparam vth={vdd/2} vdd_value={vdd} stop_time={stop_time}

.control
set noaskquit
set failures = 0

* the idle cap sits at the copy's level, so that the hold carries no current through the reset
* switch
op
let copy_level = v(vstart_copy)
set copy_level = $&copy_level
alter vcap dc = $copy_level

* dump during a charge
* cap is left to the core: the fast current ramps it from the copy's level for 8 ns, then the
* slow current takes over. The lag at the end of a 4 ns charge is read 4 ns into this one. A
* 1 GH hold that carries even a small current stops the first time step.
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
  let steer_on = 20n
  let steer_off = 28n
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
let cap_peak = -1
let cap_late = -1
let cap_settled = -1
meas tran dip min lag from=$&steer_on to=$&steer_off
meas tran lag_short find lag at=$&short_end
meas tran lag_end find lag at=$&steer_off
meas tran peak max lag from=$&steer_off to=$&settled
meas tran lag_late max lag from=$&late to=$&settled
meas tran buffer_current avg supply from=5n to=19n
meas tran cap_end find v(cap) at=$&steer_off
meas tran cap_peak max v(cap) from=$&steer_on to=$&settled
meas tran cap_late find v(cap) at=$&late
meas tran cap_settled find v(cap) at=$&settled
if dip gt 0 or lag_short gt 999 or lag_end gt 999 or peak lt 0 or lag_late gt 999 or buffer_current lt 0 or cap_end lt 0
  set failures = "$failures + 1"
end
if cap_peak lt 0 or cap_late lt 0 or cap_settled lt 0 or cap_settled ge cap_late
  set failures = "$failures + 1"
end
echo "dump_dip_charge_mv = $&dip"
echo "dump_lag_4ns_charge_mv = $&lag_short"
echo "dump_lag_end_charge_mv = $&lag_end"
echo "dump_peak_after_charge_mv = $&peak"
echo "dump_error_4ns_after_mv = $&lag_late"
echo "cap_end_charge_v = $&cap_end"
echo "buffer_current_ua = $&buffer_current"

* cap levels of the loop
* the charge runs from the copy's level to the peak, the discharge from the peak to where the
* comparator reports, 10 ns (its delay's limit) of the discharge slope below the copy
let slope = (cap_late - cap_settled)/(settled - late)
let bottom = $copy_level - slope*10n
let charge_step = (cap_peak - $copy_level)/3
let discharge_step = (cap_peak - bottom)/3
let charge_1 = $copy_level + charge_step
let charge_2 = $copy_level + 2*charge_step
let discharge_1 = cap_peak - discharge_step
let discharge_2 = cap_peak - 2*discharge_step
let slope_mv_ns = slope/1e6
echo "cap_peak_v = $&cap_peak"
echo "discharge_slope_mv_ns = $&slope_mv_ns"
echo "cap_bottom_v = $&bottom"
set loop_state = ( idle charge charge charge charge discharge discharge discharge discharge )
set loop_code = ( 1 2 2 2 2 3 3 3 3 )
set loop_level = ( $copy_level $copy_level $&charge_1 $&charge_2 $&cap_peak $&cap_peak $&discharge_1 $&discharge_2 $&bottom )

* the transient's save list would also hold in every later analysis
delete all
alter rcap_hold 0.1

* loop gain at each state and level
* a voltage injection, then a current injection, each of one unit. scripts/loop_gain.py
* combines the two runs of each point.
let transient_failures = $failures
if transient_failures = 0
  echo "state level data" > loop_points.txt
  foreach slot 1 2 3 4 5 6 7 8 9
    alter vchg dc = 0
    alter vdis dc = 0
    alter vrstc dc = $&vdd_value
    if $loop_code[$slot] = 1
      alter vrstc dc = 0
    end
    if $loop_code[$slot] = 2
      alter vchg dc = $&vdd_value
    end
    if $loop_code[$slot] = 3
      alter vdis dc = $&vdd_value
    end
    alter vcap dc = $loop_level[$slot]
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 50 100k 10g
    set voltage_plot = $curplot
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 50 100k 10g
    wrdata loop_{$slot}.txt {$voltage_plot}.v(dump) {$voltage_plot}.v(fb) i(vinj)
    echo "$loop_state[$slot] $loop_level[$slot] loop_{$slot}.txt" >> loop_points.txt
  end
  alter @iinj[acmag] = 0
end
.endc
