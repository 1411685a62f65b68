v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2 W=2 L=0.3 nf=1 mult=24 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=z}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=x2}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {three times the bias replica, 1/(gm2+gmb2) near 500 ohm at ss_hot; L = 0.3 for 2 mV of offset, which sets the current left for M3} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -100 0 0 {name=CC W=30 L=30 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} -200 -130 0 0 {name=l5 lab=g}
C {devices/lab_pin.sym} -200 -70 0 0 {name=l6 lab=x1}
T {about 8 pF, top plate on the gate; with RB it keeps RB's noise at 1 MHz near 200 ohm} -140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 150 0 0 {name=RB L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 120 0 0 {name=l7 lab=g}
C {devices/lab_pin.sym} -200 180 0 0 {name=l8 lab=vb2}
C {devices/lab_pin.sym} -220 150 0 0 {name=l9 lab=vss}
T {about 2 Mohm, corner near 10 kHz with CC} -140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 150 0 0 {name=MFS W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -380 120 0 0 {name=l10 lab=g}
C {devices/lab_pin.sym} -420 150 0 0 {name=l11 lab=fs}
C {devices/lab_pin.sym} -380 180 0 0 {name=l12 lab=vb2}
C {devices/lab_pin.sym} -380 150 0 0 {name=l13 lab=vss}
T {shorts RB while fs is high after power-up, because CC and RB settle in about 16 us; lvt for its on-resistance at 1.62 V; its leakage only adds to RB} -340 160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=x1}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=x2}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=z}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=vb2}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=fs}
