* mustra whole circuit, one hit per microsecond

* rising clock edges at 1.97 ns + k x 4 ns; hits fall between them
.param period=4n
.param clock_delay=1.97n
.param edge=60p
.param clock_high=1.94n
.param reset_time=20.5n
.param hit1_time=300.7n
.param hit2_time=1300.7n
.param hit_width=2n
.param stop_time=2100.5n

* window of the supply current and of the busy fraction, two hit periods
.param window_start=100n
.param window_stop=2100n

vdd vdd 0 {vdd}
* bench reference, drawn from the same supply
iref vdd iref 1.5625u
vstart vstart_source 0 0.35
rstart vstart_source vstart 50

vclk clk_source 0 pulse(0 {vdd} {clock_delay} {edge} {edge} {clock_high} {period})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {reset_time} 0 {reset_time+edge} {vdd})
rrst rst_source rst_n 50
vhit hit_source 0 pwl(0 0
+ {hit1_time} 0 {hit1_time+edge} {vdd} {hit1_time+hit_width} {vdd} {hit1_time+hit_width+edge} 0
+ {hit2_time} 0 {hit2_time+edge} {vdd} {hit2_time+hit_width} {vdd} {hit2_time+hit_width+edge} 0)
rhit hit_source hit 50

* ratio trim at its nominal code 16
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rtrim4 trim_high trim4 50
rtrim3 trim_low trim3 50
rtrim2 trim_low trim2 50
rtrim1 trim_low trim1 50
rtrim0 trim_low trim0 50

xtop vdd 0 clk rst_n hit iref vstart ready code6 code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 mustra_top

* register of the PHY
cready ready 0 10f
ccode6 code6 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f

.save i(vdd) v(ready) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 100p {stop_time} 0 400p

.control
run
set wr_singlescale
set wr_vecnames
wrdata top.data i(vdd) v(ready) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
