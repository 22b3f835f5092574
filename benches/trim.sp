Mustra ratio trim search: I_F over the codes, and the stretch between a 4 ns and an 8 ns charge

* the bench includes the models and the cells of its corner after the title

* two charges; the stretch is the slope between them, so that the switch offsets cancel. Each
* window is taken as programmed, because the drive delays both alike, and the steered windows
* must match them within 30 ps.
.param period=4n edge=50p
.param start_1=20n charge_1=4n hold_1=153n
.param start_2=192n charge_2=8n hold_2=281n
.param stop_time=488n
.csparam vth={vdd/2} vdd_value={vdd} period_value={period} stop_time={stop_time}
.csparam start_1={start_1} start_2={start_2} charge_1={charge_1} charge_2={charge_2}

* supply and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
iref vdd iref 1.5625u
riref vdd iref 1G
ciref iref 0 1p
vstart_source vstart_source 0 0.35
rstart vstart_source vstart 200
cstart vstart 0 10p

* trim code, static logic levels
vtrim4 trim4_source 0 {vdd}
vtrim3 trim3_source 0 0
vtrim2 trim2_source 0 0
vtrim1 trim1_source 0 0
vtrim0 trim0_source 0 0
rtrim4 trim4_source trim4 50
rtrim3 trim3_source trim3 50
rtrim2 trim2_source trim2 50
rtrim1 trim1_source trim1 50
rtrim0 trim0_source trim0 50

* cap holder for the current table, opened for the transients
vhold hold_level 0 0.55
rhold hold_level cap 1

* drive commands as the logic sets them
* the table sources in series hold the charge state at the operating point
vchg_table chg_table 0 0
vchg chg_source chg_table pwl(0 0
+ {start_1-edge/2} 0 {start_1+edge/2} {vdd} {start_1+charge_1-edge/2} {vdd} {start_1+charge_1+edge/2} 0
+ {start_2-edge/2} 0 {start_2+edge/2} {vdd} {start_2+charge_2-edge/2} {vdd} {start_2+charge_2+edge/2} 0)
rchg chg_source chg 50
vdis dis_source 0 pwl(0 0
+ {start_1+charge_1-edge/2} 0 {start_1+charge_1+edge/2} {vdd} {start_1+charge_1+hold_1-edge/2} {vdd} {start_1+charge_1+hold_1+edge/2} 0
+ {start_2+charge_2-edge/2} 0 {start_2+charge_2+edge/2} {vdd} {start_2+charge_2+hold_2-edge/2} {vdd} {start_2+charge_2+hold_2+edge/2} 0)
rdis dis_source dis 50
vrstc_table rstc_table 0 0
vrstc rstc_source rstc_table pwl(0 0
+ {start_1-edge/2} 0 {start_1+edge/2} {vdd} {start_1+charge_1+hold_1-edge/2} {vdd} {start_1+charge_1+hold_1+edge/2} 0
+ {start_2-edge/2} 0 {start_2+edge/2} {vdd} {start_2+charge_2+hold_2-edge/2} {vdd} {start_2+charge_2+hold_2+edge/2} 0)
rrstc rstc_source rstc_b 50

* core with its bias, buffer, drive and comparator
xbias vdd 0 iref vgn vcn vcp ibuf icmp von ivstart mustra_bias
xvstart vdd 0 vstart vstart_copy vstart_copy ivstart mustra_vstart
xcore vdd 0 vgn vcn vcp cap dump vstart_copy fcap_b fdump_b scap sdump rst trim4 trim3 trim2 trim1 trim0 mustra_core
xbuffer vdd 0 cap dump dump ibuf fdump_b mustra_buffer
xdrive vdd 0 chg dis rstc_b fcap_b fdump_b scap sdump rst von mustra_drive
xcomparator vdd 0 cap vstart_copy comp icmp mustra_comparator
ccomp comp 0 5f

.control
save v(cap) v(fcap_b) v(scap) i(vhold)
* loop variables live in their own plot, each analysis makes a plot of its own
set curplot = new
set scratch = $curplot
let table = vector(32)

* current table, with the fast source on the held cap and the reset open
alter vchg_table dc = $&vdd_value
alter vrstc_table dc = $&vdd_value
let code = 0
while code lt 32
  let level4 = vdd_value*floor(code/16)
  let level3 = vdd_value*(floor(code/8) - 2*floor(code/16))
  let level2 = vdd_value*(floor(code/4) - 2*floor(code/8))
  let level1 = vdd_value*(floor(code/2) - 2*floor(code/4))
  let level0 = vdd_value*(code - 2*floor(code/2))
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  let fast_current = i(vhold)
  set fast_value = "$&fast_current"
  setplot $scratch
  let table[$&code] = $fast_value
  echo "table $&code $fast_value"
  let code = code + 1
end

* transient pairs: the nominal code, then the code whose predicted stretch is nearest 32
alter @rhold[resistance] = 1e12
alter vchg_table dc = 0
alter vrstc_table dc = 0
let chosen = 16
* the second pair is left out when the nominal code is already the nearest, the third unless
* the confirmed stretch lies more than 0.2 % from 32, when it tries the code on the other side
foreach pass 1 2 3
  let pair_runs = 0
  if $pass eq 1 or chosen ne 16
    let pair_runs = 1
  end
  if $pass eq 3
    let pair_runs = 0
    let confirmed = $stretch_value
    let neighbour = chosen + 1
    if confirmed gt 32
      let neighbour = chosen - 1
    end
    if $failure_count eq 0 and abs(confirmed/32 - 1) gt 0.002 and neighbour ge 0 and neighbour le 31
      let chosen = neighbour
      let pair_runs = 1
    end
  end
  if pair_runs eq 1
    let level4 = vdd_value*floor(chosen/16)
    let level3 = vdd_value*(floor(chosen/8) - 2*floor(chosen/16))
    let level2 = vdd_value*(floor(chosen/4) - 2*floor(chosen/8))
    let level1 = vdd_value*(floor(chosen/2) - 2*floor(chosen/4))
    let level0 = vdd_value*(chosen - 2*floor(chosen/2))
    alter vtrim4 dc = $&level4
    alter vtrim3 dc = $&level3
    alter vtrim2 dc = $&level2
    alter vtrim1 dc = $&level1
    alter vtrim0 dc = $&level0
    set code_value = "$&chosen"
    tran 100p $&stop_time 0 400p
    let failures = 0
    let stretch = 0
    foreach k 1 2
      let start = start_$k
      let window_open = start - 2n
      let steer_on = -1
      let steer_off = -1
      let slow_on = -1
      let crossing = -1
      meas tran steer_on when v(fcap_b)=$&vth fall=1 td=$&window_open
      meas tran steer_off when v(fcap_b)=$&vth rise=1 td=$&start
      meas tran slow_on when v(scap)=$&vth rise=1 td=$&start
      meas tran crossing when v(cap)=0.35 fall=1 td=$&slow_on
      if steer_on lt 0 or steer_off lt steer_on or slow_on lt 0 or crossing lt slow_on
        let failures = failures + 1
      end
      let steered_$k = steer_off - steer_on
      let discharge_$k = crossing - slow_on
    end
    if failures eq 0
      if abs(steered_2 - steered_1 - charge_2 + charge_1) gt 30p
        let failures = failures + 1
      end
    end
    if failures eq 0
      let stretch = (discharge_2 - discharge_1)/(charge_2 - charge_1)
    end
    set stretch_value = "$&stretch"
    set failure_count = "$&failures"
  end
  setplot $scratch
  if $pass ne 3 or pair_runs eq 1
    echo "stretch $code_value $stretch_value failures $failure_count"
  end
  if $pass eq 1
    let nominal = $stretch_value
    let best = 1e9
    let code = 0
    while code lt 32
      let error = abs(nominal*table[$&code]/table[16] - 32)
      if error lt best
        let best = error
        let chosen = code
      end
      let code = code + 1
    end
  end
end
rusage time > trim_cpu.txt
.endc

.end
