Mustra trip-time shift when other ports' resets take charge out of the VSTART pin

.include ../cells/mustra_channel.spice

* a converged train of 7.995 ns conversions, 88 periods apart. Slots 1 to 6 settle the train,
* slots 7 and 10 are the undisturbed references, slot 8 has the kick before its hit and slot 9
* the kick at its trip.
* the train needs six slots at ss, where each conversion still moves the next by about half
* of what the one before moved it
.param period=4n edge=50p nudge=0.1p first_edge=49n slot=352n delta=7.995n hit_width=2n
.param mask=8n reset_wait=10n
.param hit_1={first_edge-delta} hit_2={hit_1+slot} hit_3={hit_2+slot} hit_4={hit_3+slot}
.param hit_5={hit_4+slot} hit_6={hit_5+slot} hit_7={hit_6+slot} hit_8={hit_7+slot}
.param hit_9={hit_8+slot} hit_10={hit_9+slot}
* without the clock's corners to cut them, steps of 400 ps and 200 ps moved the trip times by up to
* 41 ps and 14 ps against 100 ps, so the bench keeps 100 ps
.param stop_time={hit_10+340n} max_step=100p

* three ports' reset charge, 3 x 35 fC, in a pulse of about 1 ns
.param kick_charge=105f kick_width=1n kick_edge=100p
.param kick_current={kick_charge/(kick_width-kick_edge)}
* the trip kick follows cap through a band centred 1 mV above the comparator's reference, which
* cap crosses in about 1 ns, a few ns before the comparator trips
.param band_offset=1m band_width=0.6m

.csparam vth={vdd/2} period_value={period} stop_time={stop_time} slot_value={slot} kick_charge={kick_charge}
.csparam max_step={max_step}
.csparam hit_1={hit_1} hit_2={hit_2} hit_3={hit_3} hit_4={hit_4}
.csparam hit_5={hit_5} hit_6={hit_6} hit_7={hit_7} hit_8={hit_8} hit_9={hit_9} hit_10={hit_10}

* supply and references
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.2
Iref vdd iref 1.5625u
Rref_source vdd iref 1G
Cref_pin iref 0 1p ; pad and route
Vstart_source vstart_source 0 0.35
Rstart vstart_source vstart 200
Cstart vstart 0 10p ; reference decoupling

* other ports' resets
Vkick_meter vstart kick 0
Ihit_kick kick 0 pwl(0 0 {hit_8-kick_width} 0 {hit_8-kick_width+kick_edge} {kick_current}
+ {hit_8-kick_edge} {kick_current} {hit_8} 0)
* cap's fall through the band steps a held voltage from 0 to 1 V, and the current that charges
* the held capacitor is taken out of the pin. Its charge is exactly kick_charge at every corner,
* and the hold keeps the reset and the next charge from giving it back.
Vtrip_gate trip_gate 0 pwl(0 0 {hit_9+100n} 0 {hit_9+101n} 1)
Btrip_step trip_step 0 v=v(trip_gate)*0.5*(1-tanh((v(xchannel.cap)-v(xchannel.vstart_copy)-{band_offset})/{band_width}))
Btrip_hold 0 trip_held i=1e-2*max(v(trip_step)-v(trip_held),0)
Vtrip_meter trip_held trip_capacitor 0
Ctrip trip_capacitor 0 {kick_charge}
Rtrip_held trip_held 0 1e10 ; gives the held node an operating point
Ftrip_kick kick 0 vtrip_meter 1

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
+ {hit_5-edge/2} 0 {hit_5} {vdd/2} {hit_5+nudge} {vdd/2+nudge*vdd/edge} {hit_5+edge/2} {vdd} {hit_5+hit_width} {vdd} {hit_5+hit_width+edge} 0
+ {hit_6-edge/2} 0 {hit_6} {vdd/2} {hit_6+nudge} {vdd/2+nudge*vdd/edge} {hit_6+edge/2} {vdd} {hit_6+hit_width} {vdd} {hit_6+hit_width+edge} 0
+ {hit_7-edge/2} 0 {hit_7} {vdd/2} {hit_7+nudge} {vdd/2+nudge*vdd/edge} {hit_7+edge/2} {vdd} {hit_7+hit_width} {vdd} {hit_7+hit_width+edge} 0
+ {hit_8-edge/2} 0 {hit_8} {vdd/2} {hit_8+nudge} {vdd/2+nudge*vdd/edge} {hit_8+edge/2} {vdd} {hit_8+hit_width} {vdd} {hit_8+hit_width+edge} 0
+ {hit_9-edge/2} 0 {hit_9} {vdd/2} {hit_9+nudge} {vdd/2+nudge*vdd/edge} {hit_9+edge/2} {vdd} {hit_9+hit_width} {vdd} {hit_9+hit_width+edge} 0
+ {hit_10-edge/2} 0 {hit_10} {vdd/2} {hit_10+nudge} {vdd/2+nudge*vdd/edge} {hit_10+edge/2} {vdd} {hit_10+hit_width} {vdd} {hit_10+hit_width+edge} 0)
Vlow low 0 0
aadc [hit comp low] [d_hit d_comp d_low] stand_in_adc
astart d_hit d_start stand_in_buffer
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
save v(chg) v(xchannel.scap) v(comp) v(xchannel.rst) v(xchannel.vstart_copy) v(vstart) i(vkick_meter) v(trip_held)
tran 100p $&stop_time 0 $&max_step
rusage time > pin_kick_cpu.txt

* CHG follows each hit by the bridge's delay
* trip time after each hit, and the start level's residue 16 ns after each reset closes
let failures = 0
let residue_worst = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let hit_time = hit_$k
  let hit_search = hit_time - 1n
  let hit_seen = -1
  let slow_start = -1
  let trip = -1
  let reset_on = -1
  meas tran hit_seen when v(chg)=$&vth rise=1 td=$&hit_search
  meas tran slow_start when v(xchannel.scap)=$&vth rise=1 td=$&hit_time
  meas tran trip when v(comp)=$&vth fall=1 td=$&slow_start
  meas tran reset_on when v(xchannel.rst)=$&vth rise=1 td=$&trip
  if hit_seen lt hit_time or hit_seen gt hit_time + 100p or slow_start lt hit_time or trip lt slow_start or reset_on lt trip
    let failures = failures + 1
  end
  let trip_$k = trip - hit_time
  let trip_ns = (trip - hit_time)*1e9
  let reset_delay_ns = (reset_on - trip)*1e9
  echo "trip_after_hit_$k = $&trip_ns"
  echo "reset_after_trip_ns_$k = $&reset_delay_ns"
  if $k lt 10
    let early = reset_on + 16n
    let late = hit_$k + slot_value - 2n
    let level_early = -1
    let level_late = -1
    meas tran level_early find v(xchannel.vstart_copy) at=$&early
    meas tran level_late find v(xchannel.vstart_copy) at=$&late
    if level_early lt 0 or level_late lt 0 or late lt early + 10n
      let failures = failures + 1
    end
    let residue = abs(level_early - level_late)*1e6
    if residue gt residue_worst
      let residue_worst = residue
    end
  end
end

* charge of each kick
let hit_charge = -1
let held_end = -1
let hit_from = hit_8 - 2n
let trip_to = hit_9 + 345n
meas tran hit_charge integ i(vkick_meter) from=$&hit_from to=$&hit_8
meas tran held_end find v(trip_held) at=$&trip_to
let trip_charge = held_end*kick_charge
if abs(hit_charge/kick_charge - 1) gt 0.02 or abs(trip_charge/kick_charge - 1) gt 0.02
  let failures = failures + 1
end
let hit_charge_fc = hit_charge*1e15
let trip_charge_fc = trip_charge*1e15
echo "hit_kick_fc = $&hit_charge_fc"
echo "trip_kick_fc = $&trip_charge_fc"

* the start level at each kick
let dip_hit = -1
let level_hit = -1
let dip_from = hit_8 - 3n
let dip_to = hit_8 + 5n
meas tran dip_hit min v(xchannel.vstart_copy) from=$&dip_from to=$&dip_to
meas tran level_hit find v(xchannel.vstart_copy) at=$&dip_from
if dip_hit lt 0 or level_hit lt 0
  let failures = failures + 1
end

echo "measure_failures = $&failures"
if failures = 0
  let reference = (trip_7 + trip_10)/2
  let drift = (trip_10 - trip_7)/period_value
  let shift_hit = (trip_8 - reference)/period_value
  let shift_trip = (trip_9 - reference)/period_value
  let dip_hit_mv = (level_hit - dip_hit)*1e3
  echo "copy_dip_hit_mv = $&dip_hit_mv"
  echo "copy_residue_16ns_uv = $&residue_worst"
  echo "reference_drift_lsb = $&drift"
  echo "shift_hit_lsb = $&shift_hit"
  echo "shift_trip_lsb = $&shift_trip"
end
shell sed -n s/^Total.analysis.time..seconds./analysis_cpu_s/p pin_kick_cpu.txt
.endc

.end
