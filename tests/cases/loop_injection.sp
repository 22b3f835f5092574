Loop with a known gain, broken for two injections as the loop benches break the buffer's

* amplifier from fb to dump: -1000 with a pole at 10 khz, behind 10 kohm
eamp amp 0 0 fb 1000
rpole amp pole 1k
cpole pole 0 15.9155n
ebuffer out 0 pole 0 1
rout out dump 10k
cload dump 0 1p

* injection, and the gate's own load on the far side
vinj dump fb dc 0 ac 0
iinj 0 fb dc 0 ac 0
cgate fb 0 2p

.control
set noaskquit
alter @vinj[acmag] = 1
ac dec 50 1k 10g
set voltage_plot = $curplot
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1k 10g
wrdata loop_1.txt {$voltage_plot}.v(dump) {$voltage_plot}.v(fb) i(vinj)
echo "state level data" > loop_points.txt
echo "discharge 0.5 loop_1.txt" >> loop_points.txt
.endc

.end
