.subckt mustra_core VDD VSS VGN VCN VCP CAP DUMP VSTART FCAP_B FDUMP_B SCAP SDUMP RST TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* slow sink
* 24 um2 units: 0.7 % sigma at gm/id 10, l=20 for a flat output curve
XS0 SD VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XS1 SD VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XS2 SD VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XS3 SD VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
* weak inversion, needs little drain voltage
XSC SC VCN SD VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 nf=1

* slow steering
* a few mV of drop at 1.56 uA
XSCAP CAP SCAP SC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 nf=1
XSDUMP DUMP SDUMP SC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6 nf=1

* transfer units
* no cascode, because vgp is only 0.27 V at ss
XT0 VGP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XT1 VGP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XT2 VGP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1
XT3 VGP VGN VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=20 ad=0.35 as=0.35 pd=3.0 ps=3.0 nf=1

* pmos diode
* 16 um2 units: 1.0 % sigma at gm/id 7
XD0 PD VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XD1 PD VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XD2 PD VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XD3 PD VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
* the diode is closed over its cascode so that its units sit at the drain voltage of the fast array
XDC VGP VCP PD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6 nf=1

* fast array, 120 base units over the four cascode groups
XF000 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF001 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF002 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF003 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF004 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF005 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF006 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF007 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF008 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF009 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF010 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF011 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF012 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF013 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF014 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF015 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF016 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF017 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF018 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF019 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF020 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF021 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF022 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF023 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF024 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF025 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF026 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF027 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF028 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF029 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF030 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF031 FD0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF032 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF033 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF034 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF035 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF036 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF037 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF038 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF039 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF040 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF041 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF042 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF043 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF044 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF045 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF046 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF047 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF048 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF049 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF050 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF051 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF052 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF053 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF054 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF055 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF056 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF057 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF058 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF059 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF060 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF061 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF062 FD1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF063 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF064 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF065 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF066 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF067 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF068 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF069 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF070 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF071 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF072 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF073 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF074 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF075 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF076 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF077 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF078 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF079 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF080 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF081 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF082 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF083 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF084 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF085 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF086 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF087 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF088 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF089 FD2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF090 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF091 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF092 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF093 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF094 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF095 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF096 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF097 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF098 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF099 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF100 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF101 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF102 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF103 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF104 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF105 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF106 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF107 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF108 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF109 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF110 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF111 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF112 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF113 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF114 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF115 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF116 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF117 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF118 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XF119 FD3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1

* ratio trim, 8 4 2 1 and a half unit
* each group's gates switch between vgp and vdd, so no switch sits in the fast path
XTRIM4_0 FD0 TRIM4_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XTRIM4_1 FD0 TRIM4_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XTRIM4_2 FD0 TRIM4_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XTRIM4_3 FD0 TRIM4_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XTRIM4_4 FD2 TRIM4_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XTRIM4_5 FD2 TRIM4_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XTRIM4_6 FD2 TRIM4_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XTRIM4_7 FD2 TRIM4_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XTRIM3_0 FD1 TRIM3_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XTRIM3_1 FD1 TRIM3_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XTRIM3_2 FD3 TRIM3_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XTRIM3_3 FD3 TRIM3_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XTRIM2_0 FD2 TRIM2_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XTRIM2_1 FD2 TRIM2_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XTRIM1_0 FD2 TRIM1_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
* half unit as two units in series, a double length at the unit's own width,
* so no narrow-width effect moves it off half
XTRIM0_TOP TRIM0_MID TRIM0_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1
XTRIM0_BOTTOM FD1 TRIM0_GATE TRIM0_MID VDD sky130_fd_pr__pfet_01v8 w=1.6 l=10 ad=0.46 as=0.46 pd=3.8 ps=3.8 nf=1

* trim switches, an inverter with its nmos source on vgp
* 0.5 um channels for a low off leakage into vgp
XTRIM4_UP TRIM4_GATE TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XTRIM4_PASS TRIM4_GATE TRIM4 VGP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XTRIM3_UP TRIM3_GATE TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XTRIM3_PASS TRIM3_GATE TRIM3 VGP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XTRIM2_UP TRIM2_GATE TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XTRIM2_PASS TRIM2_GATE TRIM2 VGP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XTRIM1_UP TRIM1_GATE TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XTRIM1_PASS TRIM1_GATE TRIM1 VGP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XTRIM0_UP TRIM0_GATE TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
XTRIM0_PASS TRIM0_GATE TRIM0 VGP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* fast cascodes
* 1 um fingers as in the diode cascode, at the same current density
* a cascode's mismatch drops out of the ratio, so m serves here
XFC0 FS VCP FD0 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6 nf=1 m=8
XFC1 FS VCP FD1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6 nf=1 m=8
XFC2 FS VCP FD2 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6 nf=1 m=8
XFC3 FS VCP FD3 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6 nf=1 m=8

* fast steering
* 0.15 V of drop at 0.85 V and ss
XFCAP CAP FCAP_B FS VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6 nf=1
XFDUMP DUMP FDUMP_B FS VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.6 ps=12.6 nf=1

* reset switch
* r_on c below 1 ns at ss
XRST CAP RST VSTART VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6 nf=1

* integrating capacitor, 4 x 4 units of 62.5 fF
XC00 CAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC01 CAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC02 CAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC03 CAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC10 CAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC11 CAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC12 CAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC13 CAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC20 CAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC21 CAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC22 CAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC23 CAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC30 CAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC31 CAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC32 CAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
XC33 CAP VSS sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44

.ends
