.subckt mustra_channel VDD VSS IREF VSTART CHG DIS RSTC_B COMP TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

xbias VDD VSS IREF VGN VCN VCP IBUF ICMP VON IVSTART mustra_bias
xvstart VDD VSS VSTART VSTART_COPY VSTART_COPY IVSTART mustra_vstart
xcore VDD VSS VGN VCN VCP CAP DUMP VSTART_COPY FCAP_B FDUMP_B SCAP SDUMP RST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 mustra_core
xbuffer VDD VSS CAP DUMP DUMP IBUF FDUMP_B mustra_buffer
xcomparator VDD VSS CAP VSTART_COPY COMP ICMP mustra_comparator
xdrive VDD VSS CHG DIS RSTC_B FCAP_B FDUMP_B SCAP SDUMP RST VON mustra_drive

* wire estimates
Cbias_wire IBUF VSS 20f ; bias routes across the block
Cicmp_wire ICMP VSS 20f
Civstart_wire IVSTART VSS 20f
Cvon_wire VON VSS 20f ; on-level route to the drive
Ccopy_wire VSTART_COPY VSS 20f ; copy to the reset switch and the comparator

.ends
