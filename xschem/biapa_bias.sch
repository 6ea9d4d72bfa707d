v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biapa_bias.sch: replica-mirror bias of both pairs} 0 -400 0 0 0.4 0.4 {}
T {iref 50 uA sunk, L = 1 um mirrors} 0 -360 0 0 0.25 0.25 {}
T {lvt pfet unit 4 um at 14.3 uA, which leaves M2 its headroom at ss_cold} 0 -335 0 0 0.25 0.25 {}
T {replicas keep the stages' fingers, 4 um wide} 0 -310 0 0 0.25 0.25 {}
C {devices/iopin.sym} -300 -180 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -300 -165 0 0 {name=p6 lab=pa_en}
C {devices/iopin.sym} -300 -150 0 0 {name=p2 lab=vb_drv}
C {devices/iopin.sym} -300 -120 0 0 {name=p3 lab=vb_pa}
C {devices/iopin.sym} -300 -90 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -60 0 0 {name=p5 lab=vss}
T {reference diode, 50 uA} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {twice iref, 100 uA into the pfet diode} 110 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 0 0 0 {name=M2 L=1 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l5 sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 130 0 0 0 {name=l6 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 170 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 170 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {pfet diode, seven units} 260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -200 0 0 {name=M3 L=1 W=28 nf=7 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l10 sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l11 sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {24 units, 343 uA into the driver replica} 410 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -200 0 0 {name=M4 L=1 W=96 nf=24 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 470 -230 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 -200 0 0 {name=l14 sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 470 -170 0 0 {name=l15 sig_type=std_logic lab=rep_drv}
C {devices/lab_pin.sym} 470 -200 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {four units, 57 uA into the power replica.
A lower power pair current keeps it near
threshold at ff, where it compressed softly} 610 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -200 0 0 {name=M5 L=1 W=16 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 670 -230 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 630 -200 0 0 {name=l18 sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 670 -170 0 0 {name=l19 sig_type=std_logic lab=rep_pa}
C {devices/lab_pin.sym} 670 -200 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {one driver finger, 1:12 per side, 4.11 mA} 410 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 0 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 0 {name=l21 sig_type=std_logic lab=rep_drv}
C {devices/lab_pin.sym} 430 0 0 0 {name=l22 sig_type=std_logic lab=rep_drv}
C {devices/lab_pin.sym} 470 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {two power fingers, 1:20 per side, 1.14 mA, class AB} 610 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=M7 L=0.18 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -30 0 0 {name=l25 sig_type=std_logic lab=rep_pa}
C {devices/lab_pin.sym} 630 0 0 0 {name=l26 sig_type=std_logic lab=rep_pa}
C {devices/lab_pin.sym} 670 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {feed resistors, about 4.5 kohm, keep the replicas
off the RF-grounded centre taps} 800 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 850 0 0 0 {name=R1 L=10 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 850 -30 0 0 {name=l29 sig_type=std_logic lab=rep_drv}
C {devices/lab_pin.sym} 850 30 0 0 {name=l30 sig_type=std_logic lab=vb_drv}
C {devices/lab_pin.sym} 830 0 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 950 0 0 0 {name=R2 L=10 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 950 -30 0 0 {name=l32 sig_type=std_logic lab=rep_pa}
C {devices/lab_pin.sym} 950 30 0 0 {name=l33 sig_type=std_logic lab=vb_pa}
C {devices/lab_pin.sym} 930 0 0 0 {name=l34 sig_type=std_logic lab=vss}
T {enable, pa_en low powers the chain down} 0 200 0 0 0.25 0.25 {}
T {local inverter for the pull-downs, hvt pfets here
and on the mirror gate, so that a pa_en from logic
below vdd neither leaks nor steals mirror current} 0 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 50 320 0 0 {name=M8 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 70 290 0 0 {name=lM8t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 30 320 0 0 {name=lM8g sig_type=std_logic lab=pa_en}
C {devices/lab_pin.sym} 70 350 0 0 {name=lM8b sig_type=std_logic lab=pa_en_n}
C {devices/lab_pin.sym} 70 320 0 0 {name=lM8w sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 50 420 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 70 390 0 0 {name=lM9t sig_type=std_logic lab=pa_en_n}
C {devices/lab_pin.sym} 30 420 0 0 {name=lM9g sig_type=std_logic lab=pa_en}
C {devices/lab_pin.sym} 70 450 0 0 {name=lM9b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 70 420 0 0 {name=lM9w sig_type=std_logic lab=vss}
T {holds the pfet mirrors off} 200 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 250 320 0 0 {name=M10 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 270 290 0 0 {name=lM10t sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 230 320 0 0 {name=lM10g sig_type=std_logic lab=pa_en}
C {devices/lab_pin.sym} 270 350 0 0 {name=lM10b sig_type=std_logic lab=pmir}
C {devices/lab_pin.sym} 270 320 0 0 {name=lM10w sig_type=std_logic lab=vdd}
T {holds the reference diode off} 400 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 320 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 290 0 0 {name=lM11t sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 430 320 0 0 {name=lM11g sig_type=std_logic lab=pa_en_n}
C {devices/lab_pin.sym} 470 350 0 0 {name=lM11b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 470 320 0 0 {name=lM11w sig_type=std_logic lab=vss}
T {tap pull-downs, 4 um discharge the 1.8 pF taps in a few ns
and leak picoamps when off} 600 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 650 320 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 290 0 0 {name=lM12t sig_type=std_logic lab=vb_drv}
C {devices/lab_pin.sym} 630 320 0 0 {name=lM12g sig_type=std_logic lab=pa_en_n}
C {devices/lab_pin.sym} 670 350 0 0 {name=lM12b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 670 320 0 0 {name=lM12w sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=M13 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 0 {name=lM13t sig_type=std_logic lab=vb_pa}
C {devices/lab_pin.sym} 780 320 0 0 {name=lM13g sig_type=std_logic lab=pa_en_n}
C {devices/lab_pin.sym} 820 350 0 0 {name=lM13b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 320 0 0 {name=lM13w sig_type=std_logic lab=vss}
