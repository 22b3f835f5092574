Mustra model block simulation: steering edges and the charge they put on CAP

* the bench includes the models and the cells of its corner after the title

* four charges from 4 to 7 ns, each followed by 30 ns of discharge and a reset, then an 8 ns charge
* whose discharge runs past the comparator's trip; the drive commands are set as the logic sets
* them: the reset switch opens with the charge, and the discharge starts at the edge that ends it
.param edge=50p discharge=30n long_discharge=300n idle=30n
.param charge_1=4n charge_2=5n charge_3=6n charge_4=7n charge_5=8n
.param start_1=30n end_1={start_1+charge_1} stop_1={end_1+discharge}
.param start_2={stop_1+idle} end_2={start_2+charge_2} stop_2={end_2+discharge}
.param start_3={stop_2+idle} end_3={start_3+charge_3} stop_3={end_3+discharge}
.param start_4={stop_3+idle} end_4={start_4+charge_4} stop_4={end_4+discharge}
.param start_5={stop_4+idle} end_5={start_5+charge_5} stop_5={end_5+long_discharge}
.param stop_time={stop_5+idle}
.csparam stop_time={stop_time}

* supply and references, as the conversion bench has them
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
iref vdd iref 1.5625u
riref vdd iref 1G
ciref iref 0 1p
vstart_source vstart_source 0 0.35
rstart vstart_source vstart 200
cstart vstart 0 10p

* drive commands, 50 ps edges through 50 ohm
vchg chg_source 0 pwl(0 0
+ {start_1-edge/2} 0 {start_1+edge/2} {vdd} {end_1-edge/2} {vdd} {end_1+edge/2} 0
+ {start_2-edge/2} 0 {start_2+edge/2} {vdd} {end_2-edge/2} {vdd} {end_2+edge/2} 0
+ {start_3-edge/2} 0 {start_3+edge/2} {vdd} {end_3-edge/2} {vdd} {end_3+edge/2} 0
+ {start_4-edge/2} 0 {start_4+edge/2} {vdd} {end_4-edge/2} {vdd} {end_4+edge/2} 0
+ {start_5-edge/2} 0 {start_5+edge/2} {vdd} {end_5-edge/2} {vdd} {end_5+edge/2} 0)
rchg chg_source chg 50
vdis dis_source 0 pwl(0 0
+ {end_1-edge/2} 0 {end_1+edge/2} {vdd} {stop_1-edge/2} {vdd} {stop_1+edge/2} 0
+ {end_2-edge/2} 0 {end_2+edge/2} {vdd} {stop_2-edge/2} {vdd} {stop_2+edge/2} 0
+ {end_3-edge/2} 0 {end_3+edge/2} {vdd} {stop_3-edge/2} {vdd} {stop_3+edge/2} 0
+ {end_4-edge/2} 0 {end_4+edge/2} {vdd} {stop_4-edge/2} {vdd} {stop_4+edge/2} 0
+ {end_5-edge/2} 0 {end_5+edge/2} {vdd} {stop_5-edge/2} {vdd} {stop_5+edge/2} 0)
rdis dis_source dis 50
vrstc rstc_source 0 pwl(0 0
+ {start_1-edge/2} 0 {start_1+edge/2} {vdd} {stop_1-edge/2} {vdd} {stop_1+edge/2} 0
+ {start_2-edge/2} 0 {start_2+edge/2} {vdd} {stop_2-edge/2} {vdd} {stop_2+edge/2} 0
+ {start_3-edge/2} 0 {start_3+edge/2} {vdd} {stop_3-edge/2} {vdd} {stop_3+edge/2} 0
+ {start_4-edge/2} 0 {start_4+edge/2} {vdd} {stop_4-edge/2} {vdd} {stop_4+edge/2} 0
+ {start_5-edge/2} 0 {start_5+edge/2} {vdd} {stop_5-edge/2} {vdd} {stop_5+edge/2} 0)
rrstc rstc_source rstc_b 50

* ratio trim at its nominal code 16
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim4 trim_high trim4 50
rtrim3 trim_low trim3 50
rtrim2 trim_low trim2 50
rtrim1 trim_low trim1 50
rtrim0 trim_low trim0 50

* everything that hangs on cap in the whole circuit
xbias vdd 0 iref vgn vcn vcp ibuf icmp von ivstart mustra_bias
xvstart vdd 0 vstart vstart_copy vstart_copy ivstart mustra_vstart
xcore vdd 0 vgn vcn vcp cap dump vstart_copy fcap_b fdump_b scap sdump rst trim4 trim3 trim2 trim1 trim0 mustra_core
xbuffer vdd 0 cap dump dump ibuf fdump_b mustra_buffer
xcomparator vdd 0 cap vstart_copy comp icmp mustra_comparator
xdrive vdd 0 chg dis rstc_b fcap_b fdump_b scap sdump rst von mustra_drive
ccomp comp 0 5f
cibuf ibuf 0 20f
cicmp icmp 0 20f

.option klu
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(chg) v(dis) v(rstc_b) v(fcap_b) v(scap) v(rst) v(cap) v(dump) v(vstart) v(comp)
* a finer step than 50 ps stops on a time step too small where the reset switch closes
tran 50p $&stop_time 0 50p
wrdata model_steering.data v(chg) v(dis) v(rstc_b) v(fcap_b) v(scap) v(rst) v(cap) v(dump) v(vstart) v(comp)
rusage time > model_steering_cpu.txt
.endc

.end
