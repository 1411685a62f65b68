v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} 1200 -260 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 1200 -220 0 0 {name=p3 lab=vdd_lo}
C {devices/iopin.sym} 1200 -180 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 W=10 L=0.15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=s1}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l6 lab=vdd_lo}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l8 lab=vdd_lo}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 60 0 0 {name=MN1 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=s1}
C {devices/lab_pin.sym} 20 90 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 60 0 0 {name=l11 lab=in}
C {devices/lab_pin.sym} 20 60 0 0 {name=l12 lab=vss}
T {input stage, about 17 fF at the LO pin (limit 20 fF)} 60 -10 0 0 0.2 0.2 {}
T {lvt pull-down: the low pulse starts early, which keeps the chain's pulse wide at ss_hot} 60 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP2 W=16 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 lab=s2}
C {devices/lab_pin.sym} 320 -90 0 0 {name=l14 lab=vdd_lo}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l15 lab=s1}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l16 lab=vdd_lo}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN2 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l17 lab=s2}
C {devices/lab_pin.sym} 320 90 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 280 60 0 0 {name=l19 lab=s1}
C {devices/lab_pin.sym} 320 60 0 0 {name=l20 lab=vss}
T {fanout 1.6; nmos kept as one finger because 2 and 3 um fingers at this width land in a model bin that fails at tt or ff} 360 -10 0 0 0.2 0.2 {}
T {regular nmos: a stronger pull-down here ends the high pulse early, most at ss_hot} 360 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP3 W=26 L=0.15 nf=13 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 lab=s3}
C {devices/lab_pin.sym} 620 -90 0 0 {name=l22 lab=vdd_lo}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l23 lab=s2}
C {devices/lab_pin.sym} 620 -60 0 0 {name=l24 lab=vdd_lo}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 60 0 0 {name=MN3 W=10 L=0.15 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l25 lab=s3}
C {devices/lab_pin.sym} 620 90 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 580 60 0 0 {name=l27 lab=s2}
C {devices/lab_pin.sym} 620 60 0 0 {name=l28 lab=vss}
T {fanout 1.6; lvt pull-down widens the low pulse, so that the chain delivers 108 to 122 ps at its output} 660 -10 0 0 0.2 0.2 {}
T {and loses little of it at ss_hot} 660 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MP4 W=34 L=0.15 nf=17 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l29 lab=s4}
C {devices/lab_pin.sym} 920 -90 0 0 {name=l30 lab=vdd_lo}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l31 lab=s3}
C {devices/lab_pin.sym} 920 -60 0 0 {name=l32 lab=vdd_lo}
C {sky130_fd_pr/nfet_01v8.sym} 900 60 0 0 {name=MN4 W=14 L=0.15 nf=7 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 0 {name=l33 lab=s4}
C {devices/lab_pin.sym} 920 90 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 880 60 0 0 {name=l35 lab=s3}
C {devices/lab_pin.sym} 920 60 0 0 {name=l36 lab=vss}
T {fanout 1.3; stages 4 and 5 are as small as quad B's window at ss_hot allows, for the power limit} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=MP5 W=50 L=0.15 nf=25 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l37 lab=out}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l38 lab=vdd_lo}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l39 lab=s4}
C {devices/lab_pin.sym} 1220 -60 0 0 {name=l40 lab=vdd_lo}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 60 0 0 {name=MN5 W=20 L=0.15 nf=10 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1180 60 0 0 {name=l43 lab=s4}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l44 lab=vss}
T {fanout 1.5 into both drivers; lvt pull-down for a fast leading edge at the drivers,} 1260 -10 0 0 0.2 0.2 {}
T {while it also takes the charge that the drivers' diodes return} 1260 15 0 0 0.2 0.2 {}
