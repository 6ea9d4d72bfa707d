v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biapa_drv_pair.sch: neutralized driver pair} 0 -300 0 0 0.4 0.4 {}
T {48 um a side at 4.11 mA, 86 uA/um, class A} 0 -260 0 0 0.25 0.25 {}
T {twelve 4 um fingers, so the bias replica is one finger} 0 -235 0 0 0.25 0.25 {}
T {Cn crossed drain to opposite gate, about 2% under the
Cgd that the neut bench measures at tt on the extracted pair,
wiring included, to centre the MIM corners} 300 -260 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -180 0 0 {name=p1 lab=gp}
C {devices/iopin.sym} -200 -150 0 0 {name=p2 lab=gn}
C {devices/iopin.sym} -200 -120 0 0 {name=p3 lab=dp}
C {devices/iopin.sym} -200 -90 0 0 {name=p4 lab=dn}
C {devices/iopin.sym} -200 -60 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=48 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 L=0.15 W=48 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C1 model=cap_mim_m3_1 W=2.26 L=2.26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l9 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 400 30 0 0 {name=l10 sig_type=std_logic lab=gn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C2 model=cap_mim_m3_1 W=2.26 L=2.26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l11 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 500 30 0 0 {name=l12 sig_type=std_logic lab=gp}
