mustra mirror and bias testbench

* supply
VDD vdd 0 {vdd}

* reference current, 1 Gohm source impedance
IREF 0 iref_src 1.5625u
RIREF iref_src 0 1g
RIREFS iref_src iref 1k

* start voltage, 100 ohm source
VSTART vstart_src 0 0.35
RSTART vstart_src vstart 100

* cap and dump held together at vlevel, each through its own ammeter
* rcap is opened to 1 Tohm for the reset transient
VLEVEL level 0 0.55
VMCAP cap_meter level 0
RCAP cap_meter cap 1
VMDUMP dump level 0

* steering gates: fast to cap, slow to dump, reset off
* the fast gates are low at the bias's on-level, as the drive pulls them
VFCAPB fcap_b_level 0 0
VFDUMPB fdump_b_level 0 {vdd}
BFCAPB fcap_b_src 0 v=v(von)+v(fcap_b_level)*(1-v(von)/{vdd})
BFDUMPB fdump_b_src 0 v=v(von)+v(fdump_b_level)*(1-v(von)/{vdd})
VSCAP scap_src 0 0
VSDUMP sdump_src 0 {vdd}
VRST rst_src 0 pulse(0 {vdd} 1n 100p 100p 20n 40n)
RFCAPB fcap_b_src fcap_b 500
RFDUMPB fdump_b_src fdump_b 500
RSCAP scap_src scap 500
RSDUMP sdump_src sdump 500
RRST rst_src rst 500

* ratio trim at its nominal code 16
VTRIM_HIGH trim_high 0 {vdd}
VTRIM_LOW trim_low 0 0
RTRIM4 trim_high trim4 500
RTRIM3 trim_low trim3 500
RTRIM2 trim_low trim2 500
RTRIM1 trim_low trim1 500
RTRIM0 trim_low trim0 500

* bias and core
XBIAS vdd 0 iref vgn vcn vcp ibuf icmp von ivstart mustra_bias
XVSTART vdd 0 vstart vstart_copy vstart_copy ivstart mustra_vstart
XCORE vdd 0 vgn vcn vcp cap dump vstart_copy fcap_b fdump_b scap sdump rst trim4 trim3 trim2 trim1 trim0 mustra_core

* amplifier tail diodes as seen by ibuf and icmp
VMIBUF vdd ibuf_top 0
VMICMP vdd icmp_top 0
XLB ibuf ibuf ibuf_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 nf=1
XLC icmp icmp icmp_top vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6 nf=1

* reset starts 30 mV below vstart
.ic v(cap)=0.32

.control
set num_threads=1

* operating point at mid-swing
op
let if_mid = i(vmcap)
let is_mid = -i(vmdump)
let ratio = if_mid/is_mid
let if_ua = if_mid*1e6
let is_ua = is_mid*1e6
let ibuf_ua = i(vmibuf)*1e6
let icmp_ua = i(vmicmp)*1e6
let vgn_v = v(vgn)
let vcn_v = v(vcn)
let vcp_v = v(vcp)
let vgp_v = v(xcore.vgp)
set vhigh = $&v(vdd)
set copy_level = $&v(vstart_copy)
set if_ref = $&if_mid
set is_ref = $&is_mid
if is_mid > 1e-7
  echo "ratio = $&ratio"
  echo "if_ua = $&if_ua"
  echo "is_ua = $&is_ua"
  echo "ibuf_ua = $&ibuf_ua"
  echo "icmp_ua = $&icmp_ua"
  echo "vgn_v = $&vgn_v"
  echo "vcn_v = $&vcn_v"
  echo "vcp_v = $&vcp_v"
  echo "vgp_v = $&vgp_v"
end

* compliance, cap and dump swept together over 0.30 to 0.85 V
* each figure is the full spread of a current over the range, relative to its mid-swing value
dc vlevel 0.30 0.85 0.01
let ifs = i(vmcap)
let iss = -i(vmdump)
if length(ifs) = 56
  let if_range = ifs[0,45]
  let is_range = iss[0,45]
  let is_above = iss[5,55]
  let if_change_pct = 100*(vecmax(ifs)-vecmin(ifs))/$if_ref
  let is_change_pct = 100*(vecmax(iss)-vecmin(iss))/$is_ref
  let if_change_075_pct = 100*(vecmax(if_range)-vecmin(if_range))/$if_ref
  let is_change_075_pct = 100*(vecmax(is_range)-vecmin(is_range))/$is_ref
  let is_change_035_pct = 100*(vecmax(is_above)-vecmin(is_above))/$is_ref
  echo "if_change_pct = $&if_change_pct"
  echo "is_change_pct = $&is_change_pct"
  echo "if_change_075_pct = $&if_change_075_pct"
  echo "is_change_075_pct = $&is_change_075_pct"
  echo "is_change_035_pct = $&is_change_035_pct"
end

* reset from 30 mV below vstart, both currents dumped
* a 50 ps maximum step gives the reset time within 5 ps of 10 ps, at a third of the cpu
alter rcap = 1e12
alter vfcapb dc = $vhigh
alter vfdumpb dc = 0
tran 10p 30n 0 50p
let t_tau = -1
let t_settle = -1
* the levels are taken from the copy of vstart that the reset switch returns cap to
let tau_level = $copy_level - ($copy_level - 0.32)*exp(-1)
let settle_level = $copy_level - 1e-3
meas tran t_tau when v(cap)=$&tau_level cross=1
meas tran t_settle when v(cap)=$&settle_level cross=1
let reset_tau_ns = (t_tau-1.05e-9)*1e9
let reset_1mv_ns = (t_settle-1.05e-9)*1e9
if t_tau > 1.05e-9
  echo "reset_tau_ns = $&reset_tau_ns"
end
if t_settle > 1.05e-9
  echo "reset_1mv_ns = $&reset_1mv_ns"
end
.endc
.end
