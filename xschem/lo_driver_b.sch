v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in0}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=in1}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=in2}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=in3}
C {devices/opin.sym} 1200 -140 0 0 {name=p5 lab=g0}
C {devices/opin.sym} 1200 -100 0 0 {name=p6 lab=g1}
C {devices/opin.sym} 1200 -60 0 0 {name=p7 lab=g2}
C {devices/opin.sym} 1200 -20 0 0 {name=p8 lab=g3}
C {devices/iopin.sym} 1200 20 0 0 {name=p9 lab=vdd_lo}
C {devices/iopin.sym} 1200 60 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP0 W=22 L=0.15 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l11 lab=g0}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l12 lab=vdd_lo}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l13 lab=in0}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l14 lab=vdd_lo}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN0 W=28 L=0.15 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l15 lab=g0}
C {devices/lab_pin.sym} 20 90 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} -20 60 0 0 {name=l17 lab=in0}
C {devices/lab_pin.sym} 20 60 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 180 0 0 {name=MD0 W=32 L=0.15 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 0 {name=l19 lab=g0}
C {devices/lab_pin.sym} 20 210 0 0 {name=l20 lab=in1}
C {devices/lab_pin.sym} -20 180 0 0 {name=l21 lab=g0}
C {devices/lab_pin.sym} 20 180 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP1 W=22 L=0.15 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l23 lab=g1}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l24 lab=vdd_lo}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l25 lab=in1}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l26 lab=vdd_lo}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN1 W=28 L=0.15 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l27 lab=g1}
C {devices/lab_pin.sym} 320 90 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 280 60 0 0 {name=l29 lab=in1}
C {devices/lab_pin.sym} 320 60 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 180 0 0 {name=MD1 W=32 L=0.15 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 150 0 0 {name=l31 lab=g1}
C {devices/lab_pin.sym} 320 210 0 0 {name=l32 lab=in2}
C {devices/lab_pin.sym} 280 180 0 0 {name=l33 lab=g1}
C {devices/lab_pin.sym} 320 180 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP2 W=22 L=0.15 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l35 lab=g2}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l36 lab=vdd_lo}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l37 lab=in2}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l38 lab=vdd_lo}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=MN2 W=28 L=0.15 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l39 lab=g2}
C {devices/lab_pin.sym} 620 90 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 580 60 0 0 {name=l41 lab=in2}
C {devices/lab_pin.sym} 620 60 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 180 0 0 {name=MD2 W=32 L=0.15 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 150 0 0 {name=l43 lab=g2}
C {devices/lab_pin.sym} 620 210 0 0 {name=l44 lab=in3}
C {devices/lab_pin.sym} 580 180 0 0 {name=l45 lab=g2}
C {devices/lab_pin.sym} 620 180 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MP3 W=22 L=0.15 nf=11 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l47 lab=g3}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l48 lab=vdd_lo}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l49 lab=in3}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l50 lab=vdd_lo}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MN3 W=28 L=0.15 nf=14 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l51 lab=g3}
C {devices/lab_pin.sym} 920 90 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 880 60 0 0 {name=l53 lab=in3}
C {devices/lab_pin.sym} 920 60 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 180 0 0 {name=MD3 W=32 L=0.15 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 150 0 0 {name=l55 lab=g3}
C {devices/lab_pin.sym} 920 210 0 0 {name=l56 lab=in0}
C {devices/lab_pin.sym} 880 180 0 0 {name=l57 lab=g3}
C {devices/lab_pin.sym} 920 180 0 0 {name=l58 lab=vss}
T {MP: pull-up 22 um, weaker than the pull-down, so that the window at 30% starts late; under about 20 um the window collapses at ss_hot} 60 -150 0 0 0.2 0.2 {}
T {MN: pull-down 28 um, ends the window early at the 30% level; with MP it sets quad B's gap at the fast corners} 60 100 0 0 0.2 0.2 {}
T {MD: lvt diode to the next phase's input: it cuts the window where the input pulse is widest, at the fast corners;} 60 240 0 0 0.2 0.2 {}
T {lvt so that it still pulls near the 30% level; larger diodes load the gate and narrow the window at ss_hot} 60 265 0 0 0.2 0.2 {}
