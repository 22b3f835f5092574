Mustra whole-circuit conversion at six intervals

.include ../cells/mustra_channel.spice
.include ../cells/mustra_top.spice

* stimulus timing
* rising clock edges sit at 1 ns + k x 4 ns; each hit lies delta before the edge first_edge + (n-1) x slot
.param period=4n edge=50p nudge=0.1p first_edge=49n slot=380n hit_width=20n
.param delta_1=4.005n delta_2=7.995n delta_3=4.8n delta_4=5.6n delta_5=6.4n delta_6=7.2n
.param hit_1={first_edge-delta_1} hit_2={first_edge+slot-delta_2} hit_3={first_edge+2*slot-delta_3}
.param hit_4={first_edge+3*slot-delta_4} hit_5={first_edge+4*slot-delta_5} hit_6={first_edge+5*slot-delta_6}
.param stop_time={first_edge+5*slot+360n}
.csparam vth={vdd/2} period_value={period} stop_time={stop_time}
.csparam delta_1={delta_1} delta_2={delta_2} delta_3={delta_3} delta_4={delta_4} delta_5={delta_5} delta_6={delta_6}
.csparam hit_1={hit_1} hit_2={hit_2} hit_3={hit_3} hit_4={hit_4} hit_5={hit_5} hit_6={hit_6}

* supply and references
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.2
Iref vdd iref 1.5625u
Rref_source vdd iref 1G
Cref_pin iref 0 1p ; pad and route
Vstart_source vstart_source 0 0.35
Rstart vstart_source vstart 200
Cstart vstart 0 10p ; reference decoupling

* clock, reset and hit
* every edge has a pwl corner exactly at vdd/2, where the bridges decide
* a second corner 0.1 ps later on each rising edge: ngspice's first step after a corner is a tenth
* of the gap to the next one, and the bridge only sees the crossing at that step
Vclk clk_source 0 pwl(0 0 {1n-edge/2} 0 1n {vdd/2} {1n+nudge} {vdd/2+nudge*vdd/edge} {1n+edge/2} {vdd} {3n-edge/2} {vdd} 3n {vdd/2} {3n+edge/2} 0 {period} 0) r=0
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {10.5n-edge/2} 0 10.5n {vdd/2} {10.5n+edge/2} {vdd})
Rrst rst_source rst_n 50
Vhit hit_source 0 pwl(0 0
+ {hit_1-edge/2} 0 {hit_1} {vdd/2} {hit_1+nudge} {vdd/2+nudge*vdd/edge} {hit_1+edge/2} {vdd} {hit_1+hit_width} {vdd} {hit_1+hit_width+edge} 0
+ {hit_2-edge/2} 0 {hit_2} {vdd/2} {hit_2+nudge} {vdd/2+nudge*vdd/edge} {hit_2+edge/2} {vdd} {hit_2+hit_width} {vdd} {hit_2+hit_width+edge} 0
+ {hit_3-edge/2} 0 {hit_3} {vdd/2} {hit_3+nudge} {vdd/2+nudge*vdd/edge} {hit_3+edge/2} {vdd} {hit_3+hit_width} {vdd} {hit_3+hit_width+edge} 0
+ {hit_4-edge/2} 0 {hit_4} {vdd/2} {hit_4+nudge} {vdd/2+nudge*vdd/edge} {hit_4+edge/2} {vdd} {hit_4+hit_width} {vdd} {hit_4+hit_width+edge} 0
+ {hit_5-edge/2} 0 {hit_5} {vdd/2} {hit_5+nudge} {vdd/2+nudge*vdd/edge} {hit_5+edge/2} {vdd} {hit_5+hit_width} {vdd} {hit_5+hit_width+edge} 0
+ {hit_6-edge/2} 0 {hit_6} {vdd/2} {hit_6+nudge} {vdd/2+nudge*vdd/edge} {hit_6+edge/2} {vdd} {hit_6+hit_width} {vdd} {hit_6+hit_width+edge} 0)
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
save v(hit) v(ready) v(xdut.chg) v(xdut.xchannel.fcap_b) v(xdut.xchannel.scap) v(xdut.comp) v(xdut.xchannel.cap) v(xdut.xchannel.vstart_copy) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 100p $&stop_time 0 400p
rusage time > conv_cpu.txt
meas tran cap_peak max v(xdut.xchannel.cap)

* one line a conversion, edge times after the hit because echo keeps six digits
* an edge that was not found stays at -1, so it lands before its hit
echo "period $&period_value" > conv_events.txt
foreach k 1 2 3 4 5 6
  let delta = delta_$k
  let hit_time = hit_$k
  let window_open = hit_time - 2n
  let charge_start = -1
  let charge_end = -1
  let ready_fall = -1
  let ready_rise = -1
  let steer_start = -1
  let steer_end = -1
  meas tran charge_start when v(xdut.chg)=$&vth rise=1 td=$&window_open
  meas tran charge_end when v(xdut.chg)=$&vth fall=1 td=$&hit_time
  meas tran steer_start when v(xdut.xchannel.fcap_b)=$&vth fall=1 td=$&window_open
  meas tran steer_end when v(xdut.xchannel.fcap_b)=$&vth rise=1 td=$&hit_time
  meas tran ready_fall when v(ready)=$&vth fall=1 td=$&hit_time
  let slow_start = -1
  let trip = -1
  let cap_at_trip = -1
  let start_at_trip = -1
  meas tran slow_start when v(xdut.xchannel.scap)=$&vth rise=1 td=$&hit_time
  meas tran trip when v(xdut.comp)=$&vth fall=1 td=$&slow_start
  meas tran cap_at_trip find v(xdut.xchannel.cap) at=$&trip
  meas tran start_at_trip find v(xdut.xchannel.vstart_copy) at=$&trip
  meas tran ready_rise when v(ready)=$&vth rise=1 td=$&ready_fall
  let sample_time = ready_rise + 1n
  let bit6 = -1
  let bit5 = -1
  let bit4 = -1
  let bit3 = -1
  let bit2 = -1
  let bit1 = -1
  let bit0 = -1
  meas tran bit6 find v(code6) at=$&sample_time
  meas tran bit5 find v(code5) at=$&sample_time
  meas tran bit4 find v(code4) at=$&sample_time
  meas tran bit3 find v(code3) at=$&sample_time
  meas tran bit2 find v(code2) at=$&sample_time
  meas tran bit1 find v(code1) at=$&sample_time
  meas tran bit0 find v(code0) at=$&sample_time
  let start_after_hit = charge_start - hit_time
  let end_after_hit = charge_end - hit_time
  let fall_after_hit = ready_fall - hit_time
  let rise_after_hit = ready_rise - hit_time
  let steer_start_after_hit = steer_start - hit_time
  let steer_end_after_hit = steer_end - hit_time
  let slow_start_after_hit = slow_start - hit_time
  let trip_after_hit = trip - hit_time
  let trip_level = cap_at_trip - start_at_trip
  echo "conversion $k $&delta $&hit_time $&start_after_hit $&end_after_hit $&fall_after_hit $&rise_after_hit $&steer_start_after_hit $&steer_end_after_hit $&vth $&bit6 $&bit5 $&bit4 $&bit3 $&bit2 $&bit1 $&bit0 $&slow_start_after_hit $&trip_after_hit $&trip_level" >> conv_events.txt
end
.endc

.end
