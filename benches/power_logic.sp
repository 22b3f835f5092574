* mustra control logic as kit cells, idle and then counting

* rising clock edges at 1.97 ns + k x 4 ns; reset, hit and comparator change between them
.param period=4n
.param clock_delay=1.97n
.param edge=60p
.param clock_high=1.94n
.param reset_time=10.5n
.param hit_time=65.3n
.param hit_width=2n
.param comp_time=67n
.param stop_time=206.5n

* windows of the supply current, whole clock periods
.param idle_start=24n
.param idle_stop=64n
.param count_start=78n
.param count_stop=206n

vdd vpwr 0 {vdd}

* clock root buffer, which the logic's clock tree pays for
vclk clk_source 0 pulse(0 {vdd} {clock_delay} {edge} {edge} {clock_high} {period})
rclk clk_source clk_in 500
xclkbuf clk_in 0 0 vpwr vpwr clk sky130_fd_sc_hd__clkbuf_4

vrst rst_source 0 pwl(0 0 {reset_time} 0 {reset_time+edge} {vdd})
rrst rst_source rst_n 1k
vhit hit_source 0 pwl(0 0 {hit_time} 0 {hit_time+edge} {vdd} {hit_time+hit_width} {vdd} {hit_time+hit_width+edge} 0)
rhit hit_source hit 1k
vcomp comp_source 0 pwl(0 0 {comp_time} 0 {comp_time+edge} {vdd})
rcomp comp_source comp 1k

xctrl vpwr 0 clk rst_n hit comp chg dis rstc ready code6 code5 code4 code3 code2 code1 code0 mustra_ctrl_cells

* next stages: drive inputs and the register of the PHY, with their wires
cchg chg 0 10f
cdis dis 0 10f
crstc rstc 0 10f
cready ready 0 10f
ccode6 code6 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f

.save i(vdd) v(ready) v(dis) v(xctrl.count_0)
.option klu
.tran 100p {stop_time}

.control
run
set wr_singlescale
set wr_vecnames
wrdata logic.data i(vdd) v(ready) v(dis) v(xctrl.count_0)
.endc
.end
