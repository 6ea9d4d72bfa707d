v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biapa_atten.sch: three switched 3 dB pi cells} 0 -700 0 0 0.4 0.4 {}
T {one unit resistor, res_generic_po 2 x 3.8 um (about 92 ohm at tt),
series arm five units in parallel and shunt arm two in series in cells
1 and 2, so each step is a ratio of like resistors and holds over the poly corners} 0 -660 0 0 0.25 0.25 {}
T {cells 1 and 2 are sized about 0.5 dB above 3 dB, because the step is
taken against the bypassed cell, which keeps the bypass switch's Ron} 0 -570 0 0 0.25 0.25 {}
T {every switch gate is fed through about 28 kohm, so the gate follows
the signal: the channel capacitance leaves the RF nodes, and an off
switch keeps Vgs near 0 V at +3 dBm} 0 -510 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=att0}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=att1}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=att2}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
T {cell 0} 0 -460 0 0 0.3 0.3 {}
T {series arm, nine units in parallel and shunt arms three in series
(about 10 and 280 ohm): cell 0 is switched in against the thru switch
and leaves two bypassed cells in the path, so it is sized about 1 dB
below cells 1 and 2 to keep step 1 near 3 dB} 0 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -260 0 0 {name=R1 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -290 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l2 sig_type=std_logic lab=node1}
C {sky130_fd_pr/res_generic_po.sym} 80 -260 0 0 {name=R2 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -290 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l4 sig_type=std_logic lab=node1}
C {sky130_fd_pr/res_generic_po.sym} 160 -260 0 0 {name=R3 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -290 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 160 -230 0 0 {name=l6 sig_type=std_logic lab=node1}
C {sky130_fd_pr/res_generic_po.sym} 240 -260 0 0 {name=R4 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -290 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 240 -230 0 0 {name=l8 sig_type=std_logic lab=node1}
C {sky130_fd_pr/res_generic_po.sym} 320 -260 0 0 {name=R5 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l10 sig_type=std_logic lab=node1}
C {sky130_fd_pr/res_generic_po.sym} 400 -260 0 0 {name=R34 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -290 0 0 {name=l133 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l134 sig_type=std_logic lab=node1}
C {sky130_fd_pr/res_generic_po.sym} 480 -260 0 0 {name=R35 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -290 0 0 {name=l135 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 480 -230 0 0 {name=l136 sig_type=std_logic lab=node1}
C {sky130_fd_pr/res_generic_po.sym} 560 -260 0 0 {name=R36 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 560 -290 0 0 {name=l137 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l138 sig_type=std_logic lab=node1}
C {sky130_fd_pr/res_generic_po.sym} 640 -260 0 0 {name=R37 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -290 0 0 {name=l139 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 640 -230 0 0 {name=l140 sig_type=std_logic lab=node1}
T {shunt arms} 0 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 0 -60 0 0 {name=R6 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l11 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l12 sig_type=std_logic lab=leg0_in1}
C {sky130_fd_pr/res_generic_po.sym} 80 -60 0 0 {name=R7 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 -90 0 0 {name=l13 sig_type=std_logic lab=leg0_in1}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l14 sig_type=std_logic lab=leg0_in2}
C {sky130_fd_pr/res_generic_po.sym} 300 -60 0 0 {name=R8 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l15 sig_type=std_logic lab=node1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l16 sig_type=std_logic lab=leg0_out1}
C {sky130_fd_pr/res_generic_po.sym} 380 -60 0 0 {name=R9 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 380 -90 0 0 {name=l17 sig_type=std_logic lab=leg0_out1}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l18 sig_type=std_logic lab=leg0_out2}
C {sky130_fd_pr/res_generic_po.sym} 160 -60 0 0 {name=R38 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -90 0 0 {name=l141 sig_type=std_logic lab=leg0_in2}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l142 sig_type=std_logic lab=leg0_in}
C {sky130_fd_pr/res_generic_po.sym} 460 -60 0 0 {name=R39 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 460 -90 0 0 {name=l143 sig_type=std_logic lab=leg0_out2}
C {devices/lab_pin.sym} 460 -30 0 0 {name=l144 sig_type=std_logic lab=leg0_out}
T {shunt switches, 25 um: Ron stays a small part
of the 180 ohm arm, off capacitance is small} 0 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 160 0 0 {name=M1 L=0.15 W=25 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 40 130 0 0 {name=l19 sig_type=std_logic lab=leg0_in}
C {devices/lab_pin.sym} 40 190 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 160 0 0 {name=l21 sig_type=std_logic lab=gate_shunt0}
C {devices/lab_pin.sym} 40 160 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 160 0 0 {name=M2 L=0.15 W=25 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 130 0 0 {name=l23 sig_type=std_logic lab=leg0_out}
C {devices/lab_pin.sym} 340 190 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 160 0 0 {name=l25 sig_type=std_logic lab=gate_shunt0}
C {devices/lab_pin.sym} 340 160 0 0 {name=l26 sig_type=std_logic lab=vss}
T {bypass, 120 um: a wider switch loses less
but its junctions cost S11 at every setting} 560 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 160 0 0 {name=M3 L=0.15 W=120 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 130 0 0 {name=l27 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 640 190 0 0 {name=l28 sig_type=std_logic lab=node1}
C {devices/lab_pin.sym} 600 160 0 0 {name=l29 sig_type=std_logic lab=gate_bypass0}
C {devices/lab_pin.sym} 640 160 0 0 {name=l30 sig_type=std_logic lab=vss}
T {gate feeds} 0 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 20 340 0 0 {name=R10 L=60 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 340 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 310 0 0 {name=l32 sig_type=std_logic lab=att0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l33 sig_type=std_logic lab=gate_shunt0}
C {sky130_fd_pr/res_high_po_0p69.sym} 320 340 0 0 {name=R11 L=60 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 340 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 310 0 0 {name=l35 sig_type=std_logic lab=att0_bar}
C {devices/lab_pin.sym} 320 370 0 0 {name=l36 sig_type=std_logic lab=gate_bypass0}
T {inverter, hvt pfet, so that an att driven
from logic below vdd leaks nanoamps} 560 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 620 340 0 0 {name=M4 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 640 370 0 0 {name=l37 sig_type=std_logic lab=att0_bar}
C {devices/lab_pin.sym} 640 310 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 340 0 0 {name=l39 sig_type=std_logic lab=att0}
C {devices/lab_pin.sym} 640 340 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 480 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 450 0 0 {name=l41 sig_type=std_logic lab=att0_bar}
C {devices/lab_pin.sym} 640 510 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 480 0 0 {name=l43 sig_type=std_logic lab=att0}
C {devices/lab_pin.sym} 640 480 0 0 {name=l44 sig_type=std_logic lab=vss}
T {thru switch, on at 000 only} 800 -140 0 0 0.3 0.3 {}
T {280 um: in parallel with the three bypass switches it takes the
loss at 000 from about 2.1 to 1.2 dB at ss_hot, and a wider switch
adds more junction capacitance at both ports than it saves} 800 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 160 0 0 {name=M16 L=0.15 W=280 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 130 0 0 {name=l145 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 840 190 0 0 {name=l146 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 800 160 0 0 {name=l147 sig_type=std_logic lab=gate_thru}
C {devices/lab_pin.sym} 840 160 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 340 0 0 {name=R40 L=60 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 820 340 0 0 {name=l149 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 310 0 0 {name=l150 sig_type=std_logic lab=att0_bar}
C {devices/lab_pin.sym} 840 370 0 0 {name=l151 sig_type=std_logic lab=gate_thru}
T {cell 1} 1100 -400 0 0 0.3 0.3 {}
T {series arm} 1100 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1100 -260 0 0 {name=R12 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -290 0 0 {name=l45 sig_type=std_logic lab=node1}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l46 sig_type=std_logic lab=node2}
C {sky130_fd_pr/res_generic_po.sym} 1180 -260 0 0 {name=R13 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 -290 0 0 {name=l47 sig_type=std_logic lab=node1}
C {devices/lab_pin.sym} 1180 -230 0 0 {name=l48 sig_type=std_logic lab=node2}
C {sky130_fd_pr/res_generic_po.sym} 1260 -260 0 0 {name=R14 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -290 0 0 {name=l49 sig_type=std_logic lab=node1}
C {devices/lab_pin.sym} 1260 -230 0 0 {name=l50 sig_type=std_logic lab=node2}
C {sky130_fd_pr/res_generic_po.sym} 1340 -260 0 0 {name=R15 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1340 -290 0 0 {name=l51 sig_type=std_logic lab=node1}
C {devices/lab_pin.sym} 1340 -230 0 0 {name=l52 sig_type=std_logic lab=node2}
C {sky130_fd_pr/res_generic_po.sym} 1420 -260 0 0 {name=R16 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1420 -290 0 0 {name=l53 sig_type=std_logic lab=node1}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l54 sig_type=std_logic lab=node2}
T {shunt arms} 1100 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1100 -60 0 0 {name=R17 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -90 0 0 {name=l55 sig_type=std_logic lab=node1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l56 sig_type=std_logic lab=leg1_in1}
C {sky130_fd_pr/res_generic_po.sym} 1180 -60 0 0 {name=R18 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 -90 0 0 {name=l57 sig_type=std_logic lab=leg1_in1}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=l58 sig_type=std_logic lab=leg1_in}
C {sky130_fd_pr/res_generic_po.sym} 1400 -60 0 0 {name=R19 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -90 0 0 {name=l59 sig_type=std_logic lab=node2}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l60 sig_type=std_logic lab=leg1_out1}
C {sky130_fd_pr/res_generic_po.sym} 1480 -60 0 0 {name=R20 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1480 -90 0 0 {name=l61 sig_type=std_logic lab=leg1_out1}
C {devices/lab_pin.sym} 1480 -30 0 0 {name=l62 sig_type=std_logic lab=leg1_out}
T {shunt switches, 25 um: Ron stays a small part
of the 180 ohm arm, off capacitance is small} 1100 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 160 0 0 {name=M6 L=0.15 W=25 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 130 0 0 {name=l63 sig_type=std_logic lab=leg1_in}
C {devices/lab_pin.sym} 1140 190 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 160 0 0 {name=l65 sig_type=std_logic lab=gate_shunt1}
C {devices/lab_pin.sym} 1140 160 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1420 160 0 0 {name=M7 L=0.15 W=25 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1440 130 0 0 {name=l67 sig_type=std_logic lab=leg1_out}
C {devices/lab_pin.sym} 1440 190 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 160 0 0 {name=l69 sig_type=std_logic lab=gate_shunt1}
C {devices/lab_pin.sym} 1440 160 0 0 {name=l70 sig_type=std_logic lab=vss}
T {bypass, 120 um: a wider switch loses less
but its junctions cost S11 at every setting} 1660 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1720 160 0 0 {name=M8 L=0.15 W=120 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 130 0 0 {name=l71 sig_type=std_logic lab=node1}
C {devices/lab_pin.sym} 1740 190 0 0 {name=l72 sig_type=std_logic lab=node2}
C {devices/lab_pin.sym} 1700 160 0 0 {name=l73 sig_type=std_logic lab=gate_bypass1}
C {devices/lab_pin.sym} 1740 160 0 0 {name=l74 sig_type=std_logic lab=vss}
T {gate feeds} 1100 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1120 340 0 0 {name=R21 L=60 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 340 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 310 0 0 {name=l76 sig_type=std_logic lab=att1}
C {devices/lab_pin.sym} 1120 370 0 0 {name=l77 sig_type=std_logic lab=gate_shunt1}
C {sky130_fd_pr/res_high_po_0p69.sym} 1420 340 0 0 {name=R22 L=60 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 340 0 0 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 310 0 0 {name=l79 sig_type=std_logic lab=att1_bar}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l80 sig_type=std_logic lab=gate_bypass1}
T {inverter, hvt pfet} 1660 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1720 340 0 0 {name=M9 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1740 370 0 0 {name=l81 sig_type=std_logic lab=att1_bar}
C {devices/lab_pin.sym} 1740 310 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1700 340 0 0 {name=l83 sig_type=std_logic lab=att1}
C {devices/lab_pin.sym} 1740 340 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1720 480 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 450 0 0 {name=l85 sig_type=std_logic lab=att1_bar}
C {devices/lab_pin.sym} 1740 510 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l87 sig_type=std_logic lab=att1}
C {devices/lab_pin.sym} 1740 480 0 0 {name=l88 sig_type=std_logic lab=vss}
T {cell 2} 2200 -400 0 0 0.3 0.3 {}
T {series arm} 2200 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2200 -260 0 0 {name=R23 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -290 0 0 {name=l89 sig_type=std_logic lab=node2}
C {devices/lab_pin.sym} 2200 -230 0 0 {name=l90 sig_type=std_logic lab=out}
C {sky130_fd_pr/res_generic_po.sym} 2280 -260 0 0 {name=R24 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 -290 0 0 {name=l91 sig_type=std_logic lab=node2}
C {devices/lab_pin.sym} 2280 -230 0 0 {name=l92 sig_type=std_logic lab=out}
C {sky130_fd_pr/res_generic_po.sym} 2360 -260 0 0 {name=R25 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2360 -290 0 0 {name=l93 sig_type=std_logic lab=node2}
C {devices/lab_pin.sym} 2360 -230 0 0 {name=l94 sig_type=std_logic lab=out}
C {sky130_fd_pr/res_generic_po.sym} 2440 -260 0 0 {name=R26 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2440 -290 0 0 {name=l95 sig_type=std_logic lab=node2}
C {devices/lab_pin.sym} 2440 -230 0 0 {name=l96 sig_type=std_logic lab=out}
C {sky130_fd_pr/res_generic_po.sym} 2520 -260 0 0 {name=R27 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2520 -290 0 0 {name=l97 sig_type=std_logic lab=node2}
C {devices/lab_pin.sym} 2520 -230 0 0 {name=l98 sig_type=std_logic lab=out}
T {shunt arms} 2200 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2200 -60 0 0 {name=R28 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -90 0 0 {name=l99 sig_type=std_logic lab=node2}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l100 sig_type=std_logic lab=leg2_in1}
C {sky130_fd_pr/res_generic_po.sym} 2280 -60 0 0 {name=R29 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2280 -90 0 0 {name=l101 sig_type=std_logic lab=leg2_in1}
C {devices/lab_pin.sym} 2280 -30 0 0 {name=l102 sig_type=std_logic lab=leg2_in}
C {sky130_fd_pr/res_generic_po.sym} 2500 -60 0 0 {name=R30 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 -90 0 0 {name=l103 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2500 -30 0 0 {name=l104 sig_type=std_logic lab=leg2_out1}
C {sky130_fd_pr/res_generic_po.sym} 2580 -60 0 0 {name=R31 W=2 L=3.8 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2580 -90 0 0 {name=l105 sig_type=std_logic lab=leg2_out1}
C {devices/lab_pin.sym} 2580 -30 0 0 {name=l106 sig_type=std_logic lab=leg2_out}
T {shunt switches, 25 um: Ron stays a small part
of the 180 ohm arm, off capacitance is small} 2200 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 160 0 0 {name=M11 L=0.15 W=25 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 130 0 0 {name=l107 sig_type=std_logic lab=leg2_in}
C {devices/lab_pin.sym} 2240 190 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 160 0 0 {name=l109 sig_type=std_logic lab=gate_shunt2}
C {devices/lab_pin.sym} 2240 160 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2520 160 0 0 {name=M12 L=0.15 W=25 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2540 130 0 0 {name=l111 sig_type=std_logic lab=leg2_out}
C {devices/lab_pin.sym} 2540 190 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2500 160 0 0 {name=l113 sig_type=std_logic lab=gate_shunt2}
C {devices/lab_pin.sym} 2540 160 0 0 {name=l114 sig_type=std_logic lab=vss}
T {bypass, 120 um: a wider switch loses less
but its junctions cost S11 at every setting} 2760 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2820 160 0 0 {name=M13 L=0.15 W=120 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 130 0 0 {name=l115 sig_type=std_logic lab=node2}
C {devices/lab_pin.sym} 2840 190 0 0 {name=l116 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2800 160 0 0 {name=l117 sig_type=std_logic lab=gate_bypass2}
C {devices/lab_pin.sym} 2840 160 0 0 {name=l118 sig_type=std_logic lab=vss}
T {gate feeds} 2200 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 2220 340 0 0 {name=R32 L=60 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 340 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 310 0 0 {name=l120 sig_type=std_logic lab=att2}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l121 sig_type=std_logic lab=gate_shunt2}
C {sky130_fd_pr/res_high_po_0p69.sym} 2520 340 0 0 {name=R33 L=60 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 340 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2520 310 0 0 {name=l123 sig_type=std_logic lab=att2_bar}
C {devices/lab_pin.sym} 2520 370 0 0 {name=l124 sig_type=std_logic lab=gate_bypass2}
T {inverter, hvt pfet} 2760 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2820 340 0 0 {name=M14 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2840 370 0 0 {name=l125 sig_type=std_logic lab=att2_bar}
C {devices/lab_pin.sym} 2840 310 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2800 340 0 0 {name=l127 sig_type=std_logic lab=att2}
C {devices/lab_pin.sym} 2840 340 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2820 480 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2840 450 0 0 {name=l129 sig_type=std_logic lab=att2_bar}
C {devices/lab_pin.sym} 2840 510 0 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2800 480 0 0 {name=l131 sig_type=std_logic lab=att2}
C {devices/lab_pin.sym} 2840 480 0 0 {name=l132 sig_type=std_logic lab=vss}
