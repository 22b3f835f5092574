Mustra whole circuit with the comparator input held below VSTART

* the comparator never reports CAP above VSTART, so the logic must abort the discharge after
* its third cycle with CODE 127, close the reset switch and raise READY again. The top level
* is written out here because its comparator input is CAP.

.param period=4n edge=50p nudge=0.1p hit_time=41.3n stop_time=120n
.csparam vth={vdd/2} period_value={period} hit_time={hit_time} stop_time={stop_time}

* supply and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
iref vdd iref 1.5625u
rref_source vdd iref 1G
cref_pin iref 0 1p
vstart_source vstart_source 0 0.35
rstart vstart_source vstart 200
cstart vstart 0 10p

* held comparator input, 50 mV below vstart
vheld held_source 0 0.30
rheld held_source held 1k
cheld held 0 1p

* clock, reset and hit, with a pwl corner at vdd/2 on the edges the bridges decide
vclk clk_source 0 pwl(0 0 {1n-edge/2} 0 1n {vdd/2} {1n+nudge} {vdd/2+nudge*vdd/edge} {1n+edge/2} {vdd} {3n-edge/2} {vdd} 3n {vdd/2} {3n+edge/2} 0 {period} 0) r=0
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {10.5n-edge/2} 0 10.5n {vdd/2} {10.5n+edge/2} {vdd})
rrst rst_source rst_n 50
vhit hit_source 0 pwl(0 0 {hit_time-edge/2} 0 {hit_time} {vdd/2} {hit_time+nudge} {vdd/2+nudge*vdd/edge} {hit_time+edge/2} {vdd} {hit_time+20n} {vdd} {hit_time+20n+edge} 0)
rhit hit_source hit 50

* ratio trim at its nominal code 16
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim4 trim_high trim4 50
rtrim3 trim_low trim3 50
rtrim2 trim_low trim2 50
rtrim1 trim_low trim1 50
rtrim0 trim_low trim0 50

* analogue blocks
xbias vdd 0 iref vgn vcn vcp ibuf icmp von ivstart mustra_bias
xvstart vdd 0 vstart vstart_copy vstart_copy ivstart mustra_vstart
xcore vdd 0 vgn vcn vcp cap dump vstart_copy fcap_b fdump_b scap sdump rst trim4 trim3 trim2 trim1 trim0 mustra_core
xbuffer vdd 0 cap dump dump ibuf fdump_b mustra_buffer
xcomparator vdd 0 held vstart_copy comp icmp mustra_comparator
xdrive vdd 0 chg dis rstc_b fcap_b fdump_b scap sdump rst von mustra_drive
ccomp comp 0 5f
cbias_wire ibuf 0 20f
cicmp_wire icmp 0 20f
civstart_wire ivstart 0 20f
ccopy_wire vstart_copy 0 20f

* logic from its rtl
aadc [clk rst_n hit comp] [d_clk d_rst_n d_hit d_comp] held_adc
actrl [d_clk d_rst_n d_hit d_comp] [d_chg d_dis d_rstc_b d_ready d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] null held_logic
adac [d_chg d_dis d_rstc_b d_ready d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [chg dis rstc_b ready code6 code5 code4 code3 code2 code1 code0] held_dac
.model held_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model held_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/mustra_ctrl_cosim.vvp"] delay=1e-12)
.model held_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=2e-15 t_rise=50e-12 t_fall=50e-12)

* phy input pins
cready ready 0 10f
ccode6 code6 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f

.option klu
.control
save v(ready) v(dis) v(cap) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 100p $&stop_time 0 400p

let ready_fall = -1
let ready_rise = -1
let dis_rise = -1
let dis_fall = -1
let cap_min = -1
meas tran ready_fall when v(ready)=$&vth fall=1 td=$&hit_time
meas tran ready_rise when v(ready)=$&vth rise=1 td=$&ready_fall
meas tran dis_rise when v(dis)=$&vth rise=1 td=$&hit_time
meas tran dis_fall when v(dis)=$&vth fall=1 td=$&dis_rise
meas tran cap_min min v(cap) from=$&hit_time to=$&stop_time

if ready_fall > hit_time and dis_fall > dis_rise and dis_rise > hit_time
  let discharge_cycles = floor((dis_fall-dis_rise)/period_value+0.5)
  let cap_min_mv = cap_min*1000
  echo "discharge_cycles = $&discharge_cycles"
  echo "cap_min_mv = $&cap_min_mv"
end
if ready_rise > ready_fall
  let sample_time = ready_rise + 1n
  let code = 0
  let weight = 64
  foreach bit 6 5 4 3 2 1 0
    let level = -1
    meas tran level find v(code$bit) at=$&sample_time
    if level > vth
      let code = code + weight
    end
    let weight = weight/2
  end
  let ready_rise_ns = (ready_rise-ready_fall)*1e9
  echo "ready_rise_ns = $&ready_rise_ns"
  echo "code = $&code"
end
.endc

.end
