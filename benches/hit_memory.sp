Mustra memory between conversions, one interval from rest, at 380 ns and at the shortest spacing

.include ../cells/mustra_channel.spice

* stimulus timing
* the first conversion starts from the operating point and opens the train at 380 ns. The shortest
* train follows, each hit in the first clock cycle after READY would rise, four cycles after the
* reset began, and delta before a clock edge, so that it runs at the shortest spacing at every corner.
* ready_gap holds for a delta of 4 to 8 ns.
* without the clock's corners to cut them, steps of 400 ps and 200 ps moved the trip times by up to
* 100 ps and 30 ps against 100 ps, so the bench keeps 100 ps
.param period=4n edge=50p nudge=0.1p first_edge=49n slot=380n delta=5.6n hit_width=2n
.param mask=8n reset_wait=10n ready_wait={4*period} ready_gap={ready_wait+2*period-delta}
.param slow_count=5 short_count=5 short_bound=240n max_step=100p
.param hit_1={first_edge-delta} hit_2={hit_1+slot} hit_3={hit_1+2*slot} hit_4={hit_1+3*slot} hit_5={hit_1+4*slot}
.param shortest_from={hit_5+delta+20n}
.param stop_time={hit_1+(slow_count-1)*slot+(short_count+1)*short_bound}
.csparam vth={vdd/2} period_value={period} delta_value={delta} slot_value={slot} stop_time={stop_time}
.csparam slow_count={slow_count} short_count={short_count} max_step={max_step} ready_value={ready_wait}

* supply and references
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.2
Iref vdd iref 1.5625u
Rref_source vdd iref 1G
Cref_pin iref 0 1p ; pad and route
Vstart_source vstart_source 0 0.35
Rstart vstart_source vstart 200
Cstart vstart 0 10p ; reference decoupling

* logic stand-in: bench stimulus at the channel's inputs, no part of the ip
* gates without a clock: the hit sets CHG and RSTC_B, delta later CHG falls and DIS rises, and
* COMP's fall in the discharge ends DIS and closes the reset switch reset_wait later, where the
* logic's two synchroniser stages and state register take 8 to 12 ns.
* every edge has a pwl corner exactly at vdd/2, where the bridge decides
* a second corner 0.1 ps later on each rising edge: ngspice's first step after a corner is a tenth
* of the gap to the next one, and the bridge only sees the crossing at that step
Vhit hit 0 pwl(0 0
+ {hit_1-edge/2} 0 {hit_1} {vdd/2} {hit_1+nudge} {vdd/2+nudge*vdd/edge} {hit_1+edge/2} {vdd} {hit_1+hit_width} {vdd} {hit_1+hit_width+edge} 0
+ {hit_2-edge/2} 0 {hit_2} {vdd/2} {hit_2+nudge} {vdd/2+nudge*vdd/edge} {hit_2+edge/2} {vdd} {hit_2+hit_width} {vdd} {hit_2+hit_width+edge} 0
+ {hit_3-edge/2} 0 {hit_3} {vdd/2} {hit_3+nudge} {vdd/2+nudge*vdd/edge} {hit_3+edge/2} {vdd} {hit_3+hit_width} {vdd} {hit_3+hit_width+edge} 0
+ {hit_4-edge/2} 0 {hit_4} {vdd/2} {hit_4+nudge} {vdd/2+nudge*vdd/edge} {hit_4+edge/2} {vdd} {hit_4+hit_width} {vdd} {hit_4+hit_width+edge} 0
+ {hit_5-edge/2} 0 {hit_5} {vdd/2} {hit_5+nudge} {vdd/2+nudge*vdd/edge} {hit_5+edge/2} {vdd} {hit_5+hit_width} {vdd} {hit_5+hit_width+edge} 0)
Vlow low 0 0
Vshortest shortest 0 pwl(0 0 {shortest_from} 0 {shortest_from+edge} {vdd})
aadc [hit comp low shortest] [d_hit d_comp d_low d_shortest] stand_in_adc
* in the shortest train each reset starts the next hit in the first cycle after READY would rise
aready d_reset d_ready_hit stand_in_ready
ashortest [d_shortest d_ready_hit] d_next_hit stand_in_and
astart [d_hit d_next_hit] d_start stand_in_or
acharge_end d_start d_charge_end stand_in_charge
achg_flop d_low d_low d_start d_charge_end d_chg null stand_in_flop
adis_flop d_low d_low d_charge_end d_reset d_dis null stand_in_flop
arstc_flop d_low d_low d_start d_reset d_rstc_b null stand_in_flop
amask d_dis d_dis_masked stand_in_mask
acomp_low d_comp d_comp_low stand_in_inverter
atrip [d_dis_masked d_comp_low] d_trip stand_in_and
areset d_trip d_reset stand_in_reset
adac [d_chg d_dis d_rstc_b] [chg dis rstc_b] stand_in_dac
.model stand_in_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model stand_in_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=2e-15 t_rise=50e-12 t_fall=50e-12)
.model stand_in_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12
+ data_load=1e-15 clk_load=1e-15 set_load=1e-15 reset_load=1e-15)
.model stand_in_buffer d_buffer(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model stand_in_charge d_buffer(rise_delay={delta} fall_delay={delta} input_load=1e-15)
.model stand_in_mask d_buffer(rise_delay={mask} fall_delay=1e-12 input_load=1e-15)
.model stand_in_reset d_buffer(rise_delay={reset_wait} fall_delay=1e-12 input_load=1e-15)
.model stand_in_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model stand_in_and d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model stand_in_ready d_buffer(rise_delay={ready_gap} fall_delay={ready_gap} input_load=1e-15)
.model stand_in_or d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)

* ratio trim at its nominal code 16
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim4 trim_high trim4 50
rtrim3 trim_low trim3 50
rtrim2 trim_low trim2 50
rtrim1 trim_low trim1 50
rtrim0 trim_low trim0 50

xchannel vdd 0 iref vstart chg dis rstc_b comp trim4 trim3 trim2 trim1 trim0 mustra_channel
Ccomp comp 0 5f ; comparator output route to the logic

.option klu
.control
save v(chg) v(rstc_b) v(comp) v(xchannel.scap) v(xchannel.cap) v(xchannel.vstart_copy)
tran 100p $&stop_time 0 $&max_step
rusage time > hit_memory_cpu.txt

* each conversion is found after the last one's reset, and timed from its hit
let total = slow_count + short_count
let failures = 0
let search = 20n
let window_low = 1
let window_high = -1
let gap_high = 0
let short_spacing = 0
let previous_hit = 0
let previous_reset = 0
let first = 0
let slow_previous = 0
let slow_last = 0
let short_previous = 0
let short_last = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  if $k le total
    let hit_time = -1
    let charge_start = -1
    let charge_end = -1
    let slow_start = -1
    let trip = -1
    let reset_on = -1
    let cap_low = -1
    let copy_at = -1
    meas tran hit_time when v(chg)=$&vth rise=1 td=$&search
    meas tran charge_start when v(chg)=$&vth rise=1 td=$&search
    meas tran charge_end when v(chg)=$&vth fall=1 td=$&charge_start
    meas tran slow_start when v(xchannel.scap)=$&vth rise=1 td=$&charge_end
    meas tran trip when v(comp)=$&vth fall=1 td=$&slow_start
    meas tran reset_on when v(rstc_b)=$&vth fall=1 td=$&trip
    if reset_on gt trip and trip gt 0
      let low_to = reset_on + 4n
      meas tran cap_low min v(xchannel.cap) from=$&trip to=$&low_to
      meas tran copy_at find v(xchannel.vstart_copy) at=$&trip
    end
    if hit_time lt search or charge_start lt hit_time or charge_end lt charge_start
      let failures = failures + 1
    end
    if slow_start lt charge_end or trip lt slow_start or reset_on lt trip or cap_low lt 0 or copy_at lt 0
      let failures = failures + 1
    end

* the 380 ns train keeps its slot, and each hit of the shortest train comes within one
* cycle of the moment READY would rise
    if $k gt 1 and $k le slow_count
      if abs(hit_time - previous_hit - slot_value) gt 1p
        let failures = failures + 1
      end
    end
    if $k gt slow_count
      let gap = hit_time - previous_reset - ready_value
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
    let reset_delay_ns = (reset_on - trip)*1e9
    let undershoot_mv = (copy_at - cap_low)*1e3
    echo "trip_after_hit_ns_$k = $&trip_ns"
    echo "shift_lsb_$k = $&shift"
    echo "reset_after_trip_ns_$k = $&reset_delay_ns"
    echo "cap_undershoot_mv_$k = $&undershoot_mv"
    let previous_hit = hit_time
    let previous_reset = reset_on
    let search = reset_on
  end
end

* every charge window must be delta, or an edge was misplaced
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
