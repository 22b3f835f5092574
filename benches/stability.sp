* mustra buffer loop stability and tracking, comparator delay and hysteresis

.param iload=48.4u vcap=0.55

* supplies, separate so that each block's current can be read
vdd vdd 0 {vdd}
vddbuf vddbuf 0 {vdd}
vddcmp vddcmp 0 {vdd}

* bias currents from the bias block, as sinks with a finite output resistance
ibuf ibuf 0 6.25u
rbuf ibuf 0 20meg
icmp icmp 0 6.25u
rcmp icmp 0 20meg

* buffer under test
* cap is driven through 1 kohm onto the 1 pF integrating capacitor
vcap capsrc 0 dc {vcap} ac 1 pwl(0 {vcap} 20n {vcap} 28n {vcap+0.4} 29n {vcap+0.4} 39n {vcap+0.3844})
rcap capsrc cap 1k
ccap cap 0 1p
xbuffer vddbuf 0 cap dump ibuf mustra_buffer

* dump load
* the dumped currents as a current source with 5 Mohm of output resistance, and 150 fF for
* the steering switch drains and the route to the core
iload 0 dump dc {iload} pwl(0 48.4u 19.95n 48.4u 20.05n -1.5625u 27.95n -1.5625u 28.05n 50u)
rload dump 0 5meg
cdump dump 0 150f

* comparator under test
* a charge and the slow discharge through vstart, then a triangle of +-30 mV at 0.015 mV/ns
* for the hysteresis, slow enough that the lag of the second stage adds only about 0.5 mV
vramp rampsrc 0 pwl(0 0.35 5n 0.35 13n 0.75 269n 0.35 295n 0.3094 300n 0.32 4300n 0.38 8300n 0.32)
rramp rampsrc inp 1k
cinp inp 0 1p
vstart startsrc 0 0.35
rstart startsrc vstart 1k
cstart vstart 0 1p
xcomparator vddcmp 0 inp vstart comp icmp mustra_comparator
* logic input and route estimate
ccomp comp 0 5f

.control
set noaskquit
set failures = 0

* loop gain from the closed loop
* the feedback of a unity-gain buffer is the output node itself, so the loop gain is read as
* v(dump)/(v(cap)-v(dump)), which is the return ratio when the pair's common-mode gain is small
set index = 0
foreach load 48.4u -1.5625u 50u
  alterparam iload = $load
  if $index = 0
    set state = idle
  end
  if $index = 1
    set state = charge
  end
  if $index = 2
    set state = discharge
  end
  set index = "$index + 1"
  reset
  ac dec 50 1k 10g
  let loop = v(dump)/(v(cap)-v(dump))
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
  let ugf_mhz = ugf/1e6
  set pm_$state = $&pm
  set ugf_$state = $&ugf_mhz
  echo "pm_{$state}_deg = $&pm"
  echo "unity_gain_{$state}_mhz = $&ugf_mhz"
end

* tracking over the swing, each load
set tracking85 = 0
set tracking75 = 0
foreach load 48.4u -1.5625u 50u
  alterparam iload = $load
  reset
  dc vcap 0.30 0.85 0.005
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
* the fast current leaves dump at 20 ns while cap ramps 0.4 V in 8 ns, and returns at 28 ns
* together with the slow current, which then leaves dump for cap
alterparam vcap = 0.35
reset
tran 10p 45n
let lag = (v(dump)-v(cap))*1000
let supply = -i(vddbuf)*1e6
let dip = 1
let lag_end = 1
let peak = -1
let lag_late = 1e3
let buffer_current = -1
meas tran dip min lag from=20n to=28n
meas tran lag_end find lag at=27.9n
meas tran peak max lag from=28n to=45n
meas tran lag_late max lag from=32n to=45n
meas tran buffer_current avg supply from=10n to=19n
if dip gt 0 or lag_end gt 0 or peak lt 0 or lag_late gt 999 or buffer_current lt 0
  set failures = "$failures + 1"
end
echo "dump_dip_charge_mv = $&dip"
echo "dump_lag_end_charge_mv = $&lag_end"
echo "dump_peak_after_charge_mv = $&peak"
echo "dump_error_4ns_after_mv = $&lag_late"
echo "buffer_current_ua = $&buffer_current"

* comparator delay on the slow ramp, hysteresis on the triangle, and its current
tran 100p 8300n
let t_cross = -1
let t_out = -1
let comparator_current = -1
let v_up = -1
let v_down = -1
let supply = -i(vddcmp)*1e6
meas tran t_cross when v(inp)=0.35 fall=1 td=20n
meas tran t_out when v(comp)={vdd/2} fall=1 td=20n
meas tran comparator_current avg supply from=100n to=250n
meas tran v_up find v(inp) when v(comp)={vdd/2} rise=1 td=300n
meas tran v_down find v(inp) when v(comp)={vdd/2} fall=1 td=4300n
if t_cross lt 0 or t_out lt 0 or comparator_current lt 0 or v_up lt 0 or v_down lt 0
  set failures = "$failures + 1"
end
let delay = (t_out-t_cross)*1e9
let hysteresis = (v_up-v_down)*1000
let threshold = ((v_up+v_down)/2-0.35)*1000
echo "comparator_delay_ns = $&delay"
echo "hysteresis_mv = $&hysteresis"
echo "comparator_threshold_mv = $&threshold"
echo "comparator_current_ua = $&comparator_current"

* worst phase margin, printed only when every measure above succeeded
let failures = $failures
let pm_worst = $pm_idle
if $pm_charge lt pm_worst
  let pm_worst = $pm_charge
end
if $pm_discharge lt pm_worst
  let pm_worst = $pm_discharge
end
echo "measure_failures = $&failures"
if failures = 0
  echo "phase_margin_deg = $&pm_worst"
end
.endc

.end
