Mustra bias and analogue blocks from power-up

* supply ramp from 0 to vdd in 1 us, with the reference and the start voltage from the bench
.param ramp=1u stop_time=80u
.csparam ramp_value={ramp} stop_time={stop_time}
vsupply vdd_source 0 pwl(0 0 {ramp} {vdd})
rsupply vdd_source vdd 0.2
iref vdd iref 1.5625u
riref vdd iref 1G
ciref iref 0 1p
vstart_source vstart_source 0 0.35
rstart vstart_source vstart 200
cstart vstart 0 10p

* logic idle: no charge, no discharge, reset switch closed
rchg chg 0 50
rdis dis 0 50
rrstc rstc_b 0 50

* ratio trim at its nominal code 16, high with the supply
rtrim4 vdd trim4 50
rtrim3 trim3 0 50
rtrim2 trim2 0 50
rtrim1 trim1 0 50
rtrim0 trim0 0 50

xbias vdd 0 iref vgn vcn vcp ibuf icmp von ivstart mustra_bias
xvstart vdd 0 vstart vstart_copy vstart_copy ivstart mustra_vstart
xcore vdd 0 vgn vcn vcp cap dump vstart_copy fcap_b fdump_b scap sdump rst trim4 trim3 trim2 trim1 trim0 mustra_core
xbuffer vdd 0 cap dump dump ibuf fdump_b mustra_buffer
xdrive vdd 0 chg dis rstc_b fcap_b fdump_b scap sdump rst von mustra_drive
xcomparator vdd 0 cap vstart_copy comp icmp mustra_comparator
ccomp comp 0 5f

.option klu
.control
save v(vgn) v(vcn) v(vcp) v(xcore.vgp) v(ibuf) v(icmp) v(von) v(dump) v(cap) v(ivstart) v(vstart_copy) v(xvstart.filter)
* every node starts at 0 V, as after power-up
tran 10n $&stop_time 0 20n uic
rusage time > startup_cpu.txt

* the last time that each node is more than 1 mV from its final value
let failures = 0
let slowest = 0
let vgp = v(xcore.vgp)
let filter = v(xvstart.filter)
foreach node vgn vcn vcp vgp ibuf icmp von dump ivstart filter vstart_copy
  let wave = $node
  let final = wave[length(wave)-1]
  let early = mean(wave[length(wave)-20,length(wave)-1])
  if abs(final-early) gt 0.2m
    let failures = failures + 1
  end
  let outside = abs(wave-final) gt 1m
  let last = vecmax(time*outside)
  let settle_us = (last-ramp_value)*1e6
  echo "settle_$node = $&settle_us"
  if settle_us gt slowest
    let slowest = settle_us
  end
end
echo "unsettled_nodes = $&failures"
if failures = 0
  echo "startup_us = $&slowest"
end
shell sed -n s/^Total.analysis.time..seconds./analysis_cpu_s/p startup_cpu.txt
.endc

.end
