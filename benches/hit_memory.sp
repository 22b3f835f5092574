Mustra memory between conversions, one interval from rest, at 380 ns and at the shortest spacing

.include ../cells/mustra_channel.spice
.include ../cells/mustra_top.spice
.option klu

* stimulus timing
* rising clock edges sit at 1 ns + k x 4 ns and every hit lies delta before the second edge after it.
* The first conversion starts from the operating point and opens the train at 380 ns. A hit every
* clock cycle follows it, of which the logic takes the first after READY has risen, so that the
* second train runs at the shortest spacing at every corner without knowing its dead time.
.param period=4n edge=50p nudge=0.1p first_edge=49n slot=380n delta=5.6n hit_width=20n
* a 400 ps maximum step moved the rested conversion's trip by 12 ps against 100 ps, so the
* bench keeps 100 ps. The run ends on a clock edge, because an end on a hit edge stopped
* ngspice with a time step too small.
.param slow_count=5 short_count=5 short_bound=240n max_step=100p
.param hit_1={first_edge-delta} hit_2={hit_1+slot} hit_3={hit_1+2*slot} hit_4={hit_1+3*slot} hit_5={hit_1+4*slot}
.param repeat_start={hit_1+(slow_count-1)*slot+10*period-1n}
.param stop_time={hit_1+(slow_count-1)*slot+(short_count+1)*short_bound+delta-period}
.csparam vth={vdd/2} period_value={period} delta_value={delta} slot_value={slot} stop_time={stop_time}
.csparam slow_count={slow_count} short_count={short_count} max_step={max_step}

* supply and references
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.2
Iref vdd iref 1.5625u
Rref_source vdd iref 1G
Cref_pin iref 0 1p ; pad and route
Vstart_source vstart_source 0 0.35
Rstart vstart_source vstart 200
Cstart vstart 0 10p ; reference decoupling

* clock and reset
* every edge has a pwl corner exactly at vdd/2, where the bridges decide
* a second corner 0.1 ps later on each rising edge: ngspice's first step after a corner is a tenth
* of the gap to the next one, and the bridge only sees the crossing at that step
Vclk clk_source 0 pwl(0 0 {1n-edge/2} 0 1n {vdd/2} {1n+nudge} {vdd/2+nudge*vdd/edge} {1n+edge/2} {vdd} {3n-edge/2} {vdd} 3n {vdd/2} {3n+edge/2} 0 {period} 0) r=0
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {10.5n-edge/2} 0 10.5n {vdd/2} {10.5n+edge/2} {vdd})
Rrst rst_source rst_n 50

* hits, the 380 ns train and then one every cycle, the two sources in series
Vtrain hit_source hit_repeat pwl(0 0
+ {hit_1-edge/2} 0 {hit_1} {vdd/2} {hit_1+nudge} {vdd/2+nudge*vdd/edge} {hit_1+edge/2} {vdd} {hit_1+hit_width} {vdd} {hit_1+hit_width+edge} 0
+ {hit_2-edge/2} 0 {hit_2} {vdd/2} {hit_2+nudge} {vdd/2+nudge*vdd/edge} {hit_2+edge/2} {vdd} {hit_2+hit_width} {vdd} {hit_2+hit_width+edge} 0
+ {hit_3-edge/2} 0 {hit_3} {vdd/2} {hit_3+nudge} {vdd/2+nudge*vdd/edge} {hit_3+edge/2} {vdd} {hit_3+hit_width} {vdd} {hit_3+hit_width+edge} 0
+ {hit_4-edge/2} 0 {hit_4} {vdd/2} {hit_4+nudge} {vdd/2+nudge*vdd/edge} {hit_4+edge/2} {vdd} {hit_4+hit_width} {vdd} {hit_4+hit_width+edge} 0
+ {hit_5-edge/2} 0 {hit_5} {vdd/2} {hit_5+nudge} {vdd/2+nudge*vdd/edge} {hit_5+edge/2} {vdd} {hit_5+hit_width} {vdd} {hit_5+hit_width+edge} 0)
Vrepeat hit_repeat 0 pwl(0 0 {repeat_start} 0
+ {repeat_start+1n-edge/2} 0 {repeat_start+1n} {vdd/2} {repeat_start+1n+nudge} {vdd/2+nudge*vdd/edge}
+ {repeat_start+1n+edge/2} {vdd} {repeat_start+3n} {vdd} {repeat_start+3n+edge} 0 {repeat_start+period} 0) r={repeat_start}
Rhit hit_source hit 50

* ratio trim at its nominal code 16
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim4 trim_high trim4 50
rtrim3 trim_low trim3 50
rtrim2 trim_low trim2 50
rtrim1 trim_low trim1 50
rtrim0 trim_low trim0 50

xdut vdd 0 clk rst_n hit iref vstart ready code6 code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 mustra_top

* phy input pins and route
Cready ready 0 10f
Ccode6 code6 0 10f
Ccode5 code5 0 10f
Ccode4 code4 0 10f
Ccode3 code3 0 10f
Ccode2 code2 0 10f
Ccode1 code1 0 10f
Ccode0 code0 0 10f

.control
save v(clk) v(hit) v(ready) v(xdut.chg) v(xdut.xchannel.scap) v(xdut.comp)
tran 100p $&stop_time 0 $&max_step
rusage time > hit_memory_cpu.txt

* each conversion is found after the last one's READY rise, and timed from its hit, which lies
* delta before the clock edge that starts the discharge
let total = slow_count + short_count
let failures = 0
let search = 20n
let window_low = 1
let window_high = -1
let gap_high = 0
let short_spacing = 0
let previous_hit = 0
let previous_rise = 0
let first = 0
let slow_previous = 0
let slow_last = 0
let short_previous = 0
let short_last = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  if $k le total
    let ready_fall = -1
    let discharge_edge = -1
    let hit_time = -1
    let charge_start = -1
    let charge_end = -1
    let slow_start = -1
    let trip = -1
    let ready_rise = -1
    meas tran ready_fall when v(ready)=$&vth fall=1 td=$&search
    let edge_search = ready_fall - 2n
    meas tran discharge_edge when v(clk)=$&vth rise=1 td=$&edge_search
    let hit_search = discharge_edge - delta_value - 1n
    meas tran hit_time when v(hit)=$&vth rise=1 td=$&hit_search
    meas tran charge_start when v(xdut.chg)=$&vth rise=1 td=$&hit_search
    meas tran charge_end when v(xdut.chg)=$&vth fall=1 td=$&charge_start
    meas tran slow_start when v(xdut.xchannel.scap)=$&vth rise=1 td=$&discharge_edge
    meas tran trip when v(xdut.comp)=$&vth fall=1 td=$&slow_start
    meas tran ready_rise when v(ready)=$&vth rise=1 td=$&ready_fall
    if ready_fall lt search or discharge_edge gt ready_fall or charge_end lt charge_start
      let failures = failures + 1
    end
    if slow_start lt discharge_edge or trip lt slow_start or ready_rise lt trip
      let failures = failures + 1
    end
    if abs(discharge_edge - delta_value - hit_time) gt 1p
      let failures = failures + 1
    end

* the 380 ns train keeps its slot, and each hit of the shortest train comes within one
* cycle of the READY rise before it
    if $k gt 1 and $k le slow_count
      if abs(hit_time - previous_hit - slot_value) gt 1p
        let failures = failures + 1
      end
    end
    if $k gt slow_count
      let gap = hit_time - previous_rise
      if gap le 0 or gap gt period_value + 1p
        let failures = failures + 1
      end
      if gap gt gap_high
        let gap_high = gap
      end
      let short_spacing = hit_time - previous_hit
    end

    let window = charge_end - charge_start
    if window lt window_low
      let window_low = window
    end
    if window gt window_high
      let window_high = window
    end
    let trip_after_hit = trip - hit_time
    if $k eq 1
      let first = trip_after_hit
    end
    if $k eq slow_count - 1
      let slow_previous = trip_after_hit
    end
    if $k eq slow_count
      let slow_last = trip_after_hit
    end
    if $k eq total - 1
      let short_previous = trip_after_hit
    end
    if $k eq total
      let short_last = trip_after_hit
    end
    let shift = (trip_after_hit - first)/period_value
    let trip_ns = trip_after_hit*1e9
    echo "trip_after_hit_ns_$k = $&trip_ns"
    echo "shift_lsb_$k = $&shift"
    let previous_hit = hit_time
    let previous_rise = ready_rise
    let search = ready_rise
  end
end

* the logic's charge windows must be delta plus one constant, or a hit was misplaced
if window_high - window_low gt 1p
  let failures = failures + 1
end
echo "measure_failures = $&failures"
if failures eq 0
  let rest_lsb = (first - slow_last)/period_value
  let short_lsb = (short_last - slow_last)/period_value
  let high = first
  let low = first
  foreach steady slow_last short_last
    if $steady gt high
      let high = $steady
    end
    if $steady lt low
      let low = $steady
    end
  end
  let spread_lsb = (high - low)/period_value
  let settle_slow_lsb = abs(slow_last - slow_previous)/period_value
  let settle_short_lsb = abs(short_last - short_previous)/period_value
  let settle_lsb = settle_slow_lsb
  if settle_short_lsb gt settle_lsb
    let settle_lsb = settle_short_lsb
  end
  let window_spread_ps = (window_high - window_low)*1e12
  let short_spacing_ns = short_spacing*1e9
  let ready_gap_ns = gap_high*1e9
  echo "rest_lsb = $&rest_lsb"
  echo "short_lsb = $&short_lsb"
  echo "spread_lsb = $&spread_lsb"
  echo "settle_slow_lsb = $&settle_slow_lsb"
  echo "settle_short_lsb = $&settle_short_lsb"
  echo "settle_lsb = $&settle_lsb"
  echo "charge_window_spread_ps = $&window_spread_ps"
  echo "short_spacing_ns = $&short_spacing_ns"
  echo "ready_gap_ns = $&ready_gap_ns"
end
shell sed -n s/^Total.analysis.time..seconds./analysis_cpu_s/p hit_memory_cpu.txt
.endc

.end
