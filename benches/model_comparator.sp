Mustra model block simulation: comparator threshold, hysteresis and delay against the input slope

* the bench includes the models and the cells of its corner after the title

* input slopes in V/s and the capacitance on cap, which the bench sets from the corner's
* currents; the input is a current into that capacitance, as the core drives cap
.param cload=1.3p up_slope=38e6 down_slope=1.15e6
.param triangle_slope=2e4 triangle_span=30m margin=50m return_slope=25e6 hold=30n edge=50p
.param triangle_current={cload*triangle_slope} triangle_time={triangle_span/triangle_slope}

* threshold triangle: down, up, down and back to vstart
.param tri_0=20n tri_1={tri_0+triangle_time} tri_2={tri_1+2*triangle_time}
.param tri_3={tri_2+2*triangle_time} tri_4={tri_3+triangle_time}

* ramps: from vstart up to a peak, down to margin below vstart, back to vstart as the reset
* brings it, and a hold
* the discharge slope from a peak that a 5 ns charge reaches, then half, twice and four times
* that slope, the first after a slow rise
.param peak_1=0.2 rise_1={up_slope} fall_1={down_slope}
.param peak_2=0.15 rise_2={up_slope/10} fall_2={down_slope/2}
.param peak_3=0.15 rise_3={up_slope} fall_3={down_slope*2}
.param peak_4=0.15 rise_4={up_slope} fall_4={down_slope*4}
.param ramp_1={tri_4+100n}
.param top_1={ramp_1+peak_1/rise_1} low_1={top_1+(peak_1+margin)/fall_1} back_1={low_1+margin/return_slope} ramp_2={back_1+hold}
.param top_2={ramp_2+peak_2/rise_2} low_2={top_2+(peak_2+margin)/fall_2} back_2={low_2+margin/return_slope} ramp_3={back_2+hold}
.param top_3={ramp_3+peak_3/rise_3} low_3={top_3+(peak_3+margin)/fall_3} back_3={low_3+margin/return_slope} ramp_4={back_3+hold}
.param top_4={ramp_4+peak_4/rise_4} low_4={top_4+(peak_4+margin)/fall_4} back_4={low_4+margin/return_slope}
.param stop_time={back_4+hold}
.csparam stop_time={stop_time}

* supply and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
iref vdd iref 1.5625u
riref vdd iref 1G
ciref iref 0 1p
vstart_source vstart_source 0 0.35
rstart vstart_source vstart 200
cstart vstart 0 10p

* input: the capacitance on cap, with 1 Gohm to vstart for the operating point
cinput inp 0 {cload}
rhold inp vstart_source 1G
iinput 0 inp pwl(0 0
+ {tri_0-edge/2} 0 {tri_0+edge/2} {-triangle_current} {tri_1-edge/2} {-triangle_current} {tri_1+edge/2} {triangle_current}
+ {tri_2-edge/2} {triangle_current} {tri_2+edge/2} {-triangle_current} {tri_3-edge/2} {-triangle_current} {tri_3+edge/2} {triangle_current}
+ {tri_4-edge/2} {triangle_current} {tri_4+edge/2} 0
+ {ramp_1-edge/2} 0 {ramp_1+edge/2} {cload*rise_1} {top_1-edge/2} {cload*rise_1} {top_1+edge/2} {-cload*fall_1}
+ {low_1-edge/2} {-cload*fall_1} {low_1+edge/2} {cload*return_slope} {back_1-edge/2} {cload*return_slope} {back_1+edge/2} 0
+ {ramp_2-edge/2} 0 {ramp_2+edge/2} {cload*rise_2} {top_2-edge/2} {cload*rise_2} {top_2+edge/2} {-cload*fall_2}
+ {low_2-edge/2} {-cload*fall_2} {low_2+edge/2} {cload*return_slope} {back_2-edge/2} {cload*return_slope} {back_2+edge/2} 0
+ {ramp_3-edge/2} 0 {ramp_3+edge/2} {cload*rise_3} {top_3-edge/2} {cload*rise_3} {top_3+edge/2} {-cload*fall_3}
+ {low_3-edge/2} {-cload*fall_3} {low_3+edge/2} {cload*return_slope} {back_3-edge/2} {cload*return_slope} {back_3+edge/2} 0
+ {ramp_4-edge/2} 0 {ramp_4+edge/2} {cload*rise_4} {top_4-edge/2} {cload*rise_4} {top_4+edge/2} {-cload*fall_4}
+ {low_4-edge/2} {-cload*fall_4} {low_4+edge/2} {cload*return_slope} {back_4-edge/2} {cload*return_slope} {back_4+edge/2} 0)

xbias vdd 0 iref vgn vcn vcp ibuf icmp von ivstart mustra_bias
xvstart vdd 0 vstart vstart_copy vstart_copy ivstart mustra_vstart
xcomparator vdd 0 inp vstart_copy comp icmp mustra_comparator

* loads: logic input and route, buffer bias diode, bias routes
ccomp comp 0 5f
xbuffer_diode ibuf ibuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
cibuf ibuf 0 20f
cicmp icmp 0 20f

.option klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(inp) v(vstart_copy) v(comp)
* a longer step moves the slow trips by a few tenths of a mV
tran 100p $&stop_time 0 200p
wrdata model_comparator.data v(inp) v(vstart_copy) v(comp)
rusage time > model_comparator_cpu.txt
.endc

.end
