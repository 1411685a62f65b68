v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 100 0 0 {name=M3A W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -20 100 0 0 {name=l11 lab=y}
C {devices/lab_pin.sym} 20 130 0 0 {name=l12 lab=m3a}
C {devices/lab_pin.sym} 20 100 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 100 0 0 {name=M3B W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l14 lab=m3a}
C {devices/lab_pin.sym} 280 100 0 0 {name=l15 lab=y}
C {devices/lab_pin.sym} 320 130 0 0 {name=l16 lab=m3b}
C {devices/lab_pin.sym} 320 100 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 100 0 0 {name=M3C W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l18 lab=m3b}
C {devices/lab_pin.sym} 580 100 0 0 {name=l19 lab=y}
C {devices/lab_pin.sym} 620 130 0 0 {name=l20 lab=m3c}
C {devices/lab_pin.sym} 620 100 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 100 0 0 {name=M3D W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l22 lab=m3c}
C {devices/lab_pin.sym} 880 100 0 0 {name=l23 lab=y}
C {devices/lab_pin.sym} 920 130 0 0 {name=l24 lab=z}
C {devices/lab_pin.sym} 920 100 0 0 {name=l25 lab=vss}
T {native follower as four 4/0.5 devices in series: the W/L of one 1/0.5 device for a small gm3, with 16 times its area for less flicker noise in a BLE channel, because the kit has no longer native bin} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MPZ W=1.5 L=2 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l5 lab=z}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l8 lab=vdd}
T {four bias units, narrow and long for low gm and little noise at z; M3 keeps about 40 percent of I2, so that it never starves at -30 dBm under mismatch} 60 -120 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=y}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=z}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
