Mustra comparator delay and hysteresis

.include ../cells/mustra_bias.spice
.include ../cells/mustra_vstart.spice
.include ../cells/mustra_comparator.spice

.csparam vth={vdd/2}

* supplies, the comparator on its own so that its current can be read
vdd vdd 0 {vdd}
vddcmp vddcmp 0 {vdd}

* reference current, 1 Gohm source impedance
iref 0 iref_source 1.5625u
riref iref_source 0 1g
riref_series iref_source iref 1k

* bias, with the buffer's tail diode on ibuf and the bias routes
xbias vdd 0 iref vgn vcn vcp ibuf icmp von ivstart mustra_bias
xvstart vdd 0 vstart vstart_copy vstart_copy ivstart mustra_vstart
xbuffer_diode ibuf ibuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
cibuf ibuf 0 20f
cicmp icmp 0 20f

* input ramp onto the integrating capacitor
* a charge and the slow discharge through vstart, then a triangle of +-30 mV at 0.015 mV/ns
* for the hysteresis, slow enough that the lag of the second stage adds only about 0.5 mV
vramp rampsrc 0 pwl(0 0.35 5n 0.35 13n 0.75 269n 0.35 295n 0.3094 300n 0.32 4300n 0.38 8300n 0.32)
rramp rampsrc inp 1k
cinp inp 0 1p
vstart startsrc 0 0.35
rstart startsrc vstart 1k
cstart vstart 0 1p
xcomparator vddcmp 0 inp vstart_copy comp icmp mustra_comparator

* logic input and route estimate
ccomp comp 0 5f

.option klu
.control
set noaskquit
save v(inp) v(comp) i(vddcmp)
tran 100p 8300n 0 400p
let failures = 0
let t_cross = -1
let t_threshold = -1
let t_out = -1
let comparator_current = -1
let v_up = -1
let v_down = -1
let supply = -i(vddcmp)*1e6
meas tran t_cross when v(inp)=0.35 fall=1 td=20n
meas tran t_out when v(comp)=$&vth fall=1 td=20n
meas tran comparator_current avg supply from=100n to=250n
meas tran v_up find v(inp) when v(comp)=$&vth rise=1 td=300n
meas tran v_down find v(inp) when v(comp)=$&vth fall=1 td=4300n
if t_cross lt 0 or t_out lt 0 or comparator_current lt 0 or v_up lt 0 or v_down lt 0
  let failures = failures + 1
end
* the fall delay counts from the falling threshold, as the model bench takes it
if failures = 0
  meas tran t_threshold when v(inp)=$&v_down fall=1 td=20n
end
if t_threshold lt 0
  let failures = failures + 1
end
let delay = (t_out-t_cross)*1e9
let fall_delay = (t_out-t_threshold)*1e9
let hysteresis = (v_up-v_down)*1000
let threshold = ((v_up+v_down)/2-0.35)*1000
echo "measure_failures = $&failures"
if failures = 0
  echo "comparator_delay_ns = $&delay"
  echo "fall_delay_ns = $&fall_delay"
  echo "hysteresis_mv = $&hysteresis"
  echo "comparator_threshold_mv = $&threshold"
  echo "comparator_current_ua = $&comparator_current"
end
rusage time > comparator_cpu.txt
shell sed -n s/^Total.analysis.time..seconds./analysis_cpu_s/p comparator_cpu.txt
.endc

.end
