Mustra model block simulation: capacitance on CAP in charge and in discharge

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

* cap held at vlevel through an ammeter, with a unit ac drive
vlevel level 0 dc 0.55 ac 1
vmcap level cap_meter 0
rcap cap_meter cap 1

* drive commands, set by alter for each steering state
vchg chg_source 0 {vdd}
vdis dis_source 0 0
vrstc rstc_source 0 {vdd}
rchg chg_source chg 50
rdis dis_source dis 50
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
.csparam vdd_value={vdd}
cibuf ibuf 0 20f
cicmp icmp 0 20f

.control
* the bench reads each steering state at the frequency that suits its ramp's length; below 1 MHz
* the fast source's slow inner nodes add to the admittance
echo "steering level c_100k c_1meg c_10meg c_100meg" > model_capacitance.txt
set steering = ( charge discharge )
foreach slot 1 2
  if $slot = 2
    alter vchg dc = 0
    alter vdis dc = $&vdd_value
  end
  foreach level 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95
    alter vlevel dc = $level
    ac dec 1 100k 100meg
    let c = imag(i(vmcap))/(2*pi*frequency)
    let c_100k = c[0]
    let c_1meg = c[1]
    let c_10meg = c[2]
    let c_100meg = c[3]
    echo "$steering[$slot] $level $&c_100k $&c_1meg $&c_10meg $&c_100meg" >> model_capacitance.txt
  end
end
rusage time > model_capacitance_cpu.txt
.endc

.end
