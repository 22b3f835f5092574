* the channel's blocks around the buffer loop, wired as mustra_channel wires them

.include ../cells/mustra_bias.spice
.include ../cells/mustra_vstart.spice
.include ../cells/mustra_core.spice
.include ../cells/mustra_buffer.spice
.include ../cells/mustra_comparator.spice
.include ../cells/mustra_drive.spice

* supplies, the buffer on its own so that its current can be read
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.2
vbuffer vdd_buffer 0 {vdd}
rbuffer vdd_buffer vdd_buf 0.2
vibuf ibuf ibuf_pin 0

* references
iref vdd iref 1.5625u
riref vdd iref 1G
ciref iref 0 1p
vstart_source vstart_source 0 0.35
rstart vstart_source vstart 200
cstart vstart 0 10p

* logic levels into the drive
* dc levels are set by alter for each state. The transient is idle with the reset switch closed
* until start, one 8 ns charge, then the discharge.
.param edge=50p start=20n charge=8n stop_time=45n
.param charge_end={start+charge}
vchg chg_source 0 dc 0 pwl(0 0 {start-edge/2} 0 {start+edge/2} {vdd} {charge_end-edge/2} {vdd}
+ {charge_end+edge/2} 0)
rchg chg_source chg 500
vdis dis_source 0 dc 0 pwl(0 0 {charge_end-edge/2} 0 {charge_end+edge/2} {vdd})
rdis dis_source dis 500
vrstc rstc_source 0 dc 0 pwl(0 0 {start-edge/2} 0 {start+edge/2} {vdd})
rrstc rstc_source rstc_b 500

* cap hold
* 1 GH sets cap's operating point and leaves it floating above a few hz, as the core does
vcap cap_source 0 dc 0.35
lcap cap_source cap_hold 1G
rcap_hold cap_hold cap 0.1

* loop injection at the buffer's feedback gate
* a series voltage, then a current into the gate's side, keep the gate's load on dump. Opening
* the loop there and driving the gate from a source takes that load off and reads high.
vinj dump fb dc 0 ac 0
iinj 0 fb dc 0 ac 0

* copy of vstart, its feedback wire opened only for its own loop
rcopy_feedback vstart_copy copy_fb 0.1
lcopy_break vstart_copy copy_fb 1G
ccopy_break copy_fb copy_break_source 1e-21
vcopy_break copy_break_source 0 dc 0 ac 0

* the drive's on-level rail, grounded by the buffer loop bench to read the replica switches'
* static current with the fast dump gate at 0 V
rvon_drive von von_drive 0.1
rvon_hold von_drive 0 1e12

* ratio trim at its nominal code 16
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim4 trim_high trim4 500
rtrim3 trim_low trim3 500
rtrim2 trim_low trim2 500
rtrim1 trim_low trim1 500
rtrim0 trim_low trim0 500

xbias vdd 0 iref vgn vcn vcp ibuf icmp von ivstart mustra_bias
xvstart vdd 0 vstart vstart_copy copy_fb ivstart mustra_vstart
xcore vdd 0 vgn vcn vcp cap dump vstart_copy fcap_b fdump_b scap sdump rst trim4 trim3 trim2 trim1 trim0 mustra_core
xbuffer vdd_buf 0 cap dump fb ibuf_pin fdump_b mustra_buffer
xcomparator vdd 0 cap vstart_copy comp icmp mustra_comparator
xdrive vdd 0 chg dis rstc_b fcap_b fdump_b scap sdump rst von_drive mustra_drive

* wire estimates of the channel
cibuf ibuf 0 20f
cicmp icmp 0 20f
civstart ivstart 0 20f
cvon von 0 20f
ccopy vstart_copy 0 20f
ccomp comp 0 5f
