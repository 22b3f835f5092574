Mustra model block simulation: fast and slow currents against CAP, and the reset switch

* the bench includes the models and the cells of its corner after the title

* supply and references
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
iref vdd iref 1.5625u
riref vdd iref 1G
ciref iref 0 1p
vstart_source vstart_source 0 0.35
rstart vstart_source vstart 200
cstart vstart 0 10p

* cap and dump held together at vlevel, each through its own ammeter
vlevel level 0 0.55
vmcap level cap 0
vmdump level dump 0

* steering gates: fast to cap, slow to dump, reset switch open
vfcap fcap_level 0 0
vfdump fdump_level 0 {vdd}
vscap scap_source 0 0
vsdump sdump_source 0 {vdd}
vrst rst_source 0 0
rfcap fcap_source fcap_b 500
rfdump fdump_source fdump_b 500

* the fast gates are low at the bias's on-level, as the drive pulls them
bfcap fcap_source 0 v=v(von)+v(fcap_level)*(1-v(von)/{vdd})
bfdump fdump_source 0 v=v(von)+v(fdump_level)*(1-v(von)/{vdd})
rscap scap_source scap 500
rsdump sdump_source sdump 500
rrst rst_source rst 500

* ratio trim at its nominal code 16
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim4 trim_high trim4 500
rtrim3 trim_low trim3 500
rtrim2 trim_low trim2 500
rtrim1 trim_low trim1 500
rtrim0 trim_low trim0 500

xbias vdd 0 iref vgn vcn vcp ibuf icmp von ivstart mustra_bias
xvstart vdd 0 vstart vstart_copy vstart_copy ivstart mustra_vstart
xcore vdd 0 vgn vcn vcp cap dump vstart_copy fcap_b fdump_b scap sdump rst trim4 trim3 trim2 trim1 trim0 mustra_core

* amplifier bias loads, as the buffer and comparator mirrors present them
xbuffer_diode ibuf ibuf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xcomparator_diode icmp icmp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* currents over the swing and beyond it, on both sides
dc vlevel 0 1 0.025
let cap_v = v(cap)
let fast = -i(vmcap)
let slow = i(vmdump)
wrdata model_currents.data cap_v fast slow

* reset switch closed, both currents dumped, cap swept across vstart
* the copy of vstart sources and sinks about 30 uA at most, so the sweep stays within 8 mV
alter vfcap dc = {vdd}
alter vfdump dc = 0
alter vrst dc = {vdd}
dc vlevel 0.342 0.358 0.001
let switch_v = v(cap) - v(vstart_copy)
let reset = i(vmcap)
wrdata model_reset.data switch_v reset
rusage time > model_currents_cpu.txt
.endc

.end
