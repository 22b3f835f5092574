* mustra input-referred time noise, an estimate from .noise

* supply
vdd vdd 0 {vdd}

* reference current, 1 Gohm source impedance
iref 0 iref_src 1.5625u
riref iref_src 0 1g
rirefs iref_src iref 1k

* start voltage, 100 ohm source
vstart vstart_src 0 0.35
rstart vstart_src vstart 100

* cap and dump held at mid-swing
* the cap ammeter drives a 1 ohm transresistance, so that .noise reads the cap current as a voltage
vlevel level 0 dc 0.55 ac 1
vmcap level cap 0
hcap icap 0 vmcap 1
vmdump level dump 0

* steering gates, charge state first: fast to cap, slow to dump, reset off
.param discharge=0
vfcapb fcap_b_level 0 {vdd*discharge}
vfdumpb fdump_b_level 0 {vdd*(1-discharge)}
vscap scap_src 0 {vdd*discharge}
vsdump sdump_src 0 {vdd*(1-discharge)}
vrst rst_src 0 0
rfcapb fcap_b_src fcap_b 500
rfdumpb fdump_b_src fdump_b 500
rscap scap_src scap 500
rsdump sdump_src sdump 500
rrst rst_src rst 500

* the fast gates are low at the bias's on-level, as the drive pulls them
bfcapb fcap_b_src 0 v=v(von)+v(fcap_b_level)*(1-v(von)/{vdd})
bfdumpb fdump_b_src 0 v=v(von)+v(fdump_b_level)*(1-v(von)/{vdd})

* ratio trim at its nominal code 16
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim4 trim_high trim4 500
rtrim3 trim_low trim3 500
rtrim2 trim_low trim2 500
rtrim1 trim_low trim1 500
rtrim0 trim_low trim0 500

* bias and core
xbias vdd 0 iref vgn vcn vcp ibuf icmp von ivstart mustra_bias
xvstart vdd 0 vstart vstart_copy vstart_copy ivstart mustra_vstart
xcore vdd 0 vgn vcn vcp cap dump vstart_copy fcap_b fdump_b scap sdump rst trim4 trim3 trim2 trim1 trim0 mustra_core

* buffer on its own input, so that ibuf sees its real load
vbufin bufin 0 0.55
xbuffer vdd 0 bufin bufout bufout ibuf fdump_b mustra_buffer
cbufout bufout 0 150f

* comparator 10 mV above vstart, in the state that the discharge ends
vcompin compin 0 dc 0.36 ac 1
rcompin compin inp 10
xcomparator vdd 0 inp vstart_copy comp icmp mustra_comparator
ccomp comp 0 5f

* 1 kohm whose thermal noise gives kT at the run's temperature
vthermal thermal_src 0 dc 0 ac 1
rthermal_feed thermal_src thermal 1g
rthermal thermal 0 1k

.control
set noaskquit
set failures = 0
let decade = 50
let step = ln(10)/decade
let f_low = 1e3
let f_comp = 50e6
let window_fast = 8e-9
let window_slow = 256e-9
let capacitance = 1e-12

* kT from the resistor
noise v(thermal) vthermal dec 5 1k 10k
setplot noise1
let kt = mean(onoise_spectrum^2)/4/1e3
set kt = $&kt
setplot const

* fast current, charge state
op
let i_fast = -i(vmcap)
set i_fast = $&i_fast
noise v(icap) vlevel dec 50 1k 10g
setplot noise3
let f = frequency
let s = onoise_spectrum^2
let phase = pi*f*$&window_fast
let below = f lt 0.5/$&window_fast
let window = below*(sin(phase)/(pi*f))^2 + (1-below)*0.5/(pi*f)^2
let charge_fast = sqrt(mean(s*window*f)*length(f)*$&step)
set charge_fast = $&charge_fast
setplot const

* slow current, discharge state
alterparam discharge = 1
reset
op
let i_slow = i(vmcap)
set i_slow = $&i_slow
noise v(icap) vlevel dec 50 1k 10g
setplot noise5
let f = frequency
let s = onoise_spectrum^2
let phase = pi*f*$&window_slow
let below = f lt 0.5/$&window_slow
let window = below*(sin(phase)/(pi*f))^2 + (1-below)*0.5/(pi*f)^2
let charge_slow = sqrt(mean(s*window*f)*length(f)*$&step)
set charge_slow = $&charge_slow
setplot const

* comparator, first stage difference against its input
noise v(xcomparator.a, xcomparator.b) vcompin dec 50 1k 10g
setplot noise7
let f = frequency
let gain_sq = onoise_spectrum[0]^2/inoise_spectrum[0]^2
let inside = (f ge $&f_low) * (f le $&f_comp)
let comparator_v = sqrt(mean(onoise_spectrum^2*inside*f)*length(f)*$&step/gain_sq)
set comparator_v = $&comparator_v
setplot const

* time through the fast slope
let i_fast = $i_fast
let i_slow = $i_slow
let kt = $kt
if i_fast lt 10e-6 or i_slow lt 0.3e-6 or kt lt 1e-21
  set failures = "$failures + 1"
end
let slope = i_fast/capacitance
let fast_ps = $charge_fast/i_fast*1e12
let slow_ps = $charge_slow/i_fast*1e12
let comparator_ps = $comparator_v/slope*1e12
let comparator_uv = $comparator_v*1e6
let ktc_ps = sqrt(kt*capacitance)/i_fast*1e12
let jitter = sqrt(fast_ps^2 + slow_ps^2 + comparator_ps^2 + ktc_ps^2)
let ratio = i_fast/i_slow
let fast_ua = i_fast*1e6
echo "fast_current_ua = $&fast_ua"
echo "current_ratio = $&ratio"
echo "comparator_noise_uv = $&comparator_uv"
echo "jitter_comparator_ps = $&comparator_ps"
echo "jitter_fast_ps = $&fast_ps"
echo "jitter_slow_ps = $&slow_ps"
echo "jitter_ktc_ps = $&ktc_ps"
let failures = $failures
echo "measure_failures = $&failures"
if failures = 0
  echo "jitter_ps = $&jitter"
end
.endc

.end
