v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 1200 -300 0 0 {name=p1 lab=rf}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=g0}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=g1}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=g2}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=g3}
C {devices/iopin.sym} 1200 -100 0 0 {name=p6 lab=x0}
C {devices/iopin.sym} 1200 -60 0 0 {name=p7 lab=x1}
C {devices/iopin.sym} 1200 -20 0 0 {name=p8 lab=x2}
C {devices/iopin.sym} 1200 20 0 0 {name=p9 lab=x3}
C {devices/iopin.sym} 1200 60 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MS0 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=rf}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=x0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=g0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 200 0 0 {name=CBB0 W=30 L=30 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 100 170 0 0 {name=l5 lab=x0}
C {devices/lab_pin.sym} 100 230 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MS1 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l7 lab=rf}
C {devices/lab_pin.sym} 320 30 0 0 {name=l8 lab=x1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l9 lab=g1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=CBB1 W=30 L=30 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 170 0 0 {name=l11 lab=x1}
C {devices/lab_pin.sym} 400 230 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MS2 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=rf}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=x2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=g2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CBB2 W=30 L=30 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 0 {name=l17 lab=x2}
C {devices/lab_pin.sym} 700 230 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MS3 W=40 L=0.15 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l19 lab=rf}
C {devices/lab_pin.sym} 920 30 0 0 {name=l20 lab=x3}
C {devices/lab_pin.sym} 880 0 0 0 {name=l21 lab=g3}
C {devices/lab_pin.sym} 920 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=CBB3 W=30 L=30 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l23 lab=x3}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l24 lab=vss}
T {lvt for the most overdrive per gate fF at 1.62 V, width for effective R_sw at ss_hot within the noise margin, and no wider, for LO power. Wider slows the gate edge past 35 ps at tt} 0 -120 0 0 0.2 0.2 {}
T {C_bb about 7 pF} 100 260 0 0 0.2 0.2 {}
