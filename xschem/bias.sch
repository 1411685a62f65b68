v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP1 W=3 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l1 lab=vn}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l2 lab=vp}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {unit mirror} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -200 0 0 {name=MP2 W=3 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l5 lab=vp}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l6 lab=vp}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=3 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l9 lab=vn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=vn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {unit device} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2 W=3 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l13 lab=vp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=vn}
C {devices/lab_pin.sym} 220 30 0 0 {name=l15 lab=rs}
C {devices/lab_pin.sym} 220 0 0 0 {name=l16 lab=vss}
T {4 times MN1} 260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 220 150 0 0 {name=RS L=40 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 220 120 0 0 {name=l17 lab=rs}
C {devices/lab_pin.sym} 220 180 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 200 150 0 0 {name=l19 lab=vss}
T {sets the reference current} 280 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MP3 W=3 L=1 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l20 lab=vb2_ref}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l21 lab=vp}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l23 lab=vdd}
T {four reference currents into the replica} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MR W=2 L=0.3 nf=1 mult=8 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l24 lab=vb2_ref}
C {devices/lab_pin.sym} 380 0 0 0 {name=l25 lab=vb2_ref}
C {devices/lab_pin.sym} 420 30 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l27 lab=vss}
T {a third of M2 in its own unit, so that the two differ by about 3 mV (1 sigma)} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 0 0 0 {name=CB2 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 550 -30 0 0 {name=l28 lab=vb2_ref}
C {devices/lab_pin.sym} 550 30 0 0 {name=l29 lab=vss}
T {decoupling} 610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN4 W=3 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l30 lab=vbp_ref}
C {devices/lab_pin.sym} 680 0 0 0 {name=l31 lab=vn}
C {devices/lab_pin.sym} 720 30 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 720 0 0 0 {name=l33 lab=vss}
T {copy of MN1} 760 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -200 0 0 {name=MPB W=1.5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l34 lab=vbp_ref}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l35 lab=vbp_ref}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l37 lab=vdd}
T {unit of the sources at z, same W and L} 760 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 850 -200 0 0 {name=CBP W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 850 -230 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 850 -170 0 0 {name=l39 lab=vbp_ref}
T {decoupling to vdd} 910 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -450 0 0 {name=MS1 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l40 lab=su}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l43 lab=vdd}
T {long and weak pull-up} 60 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -450 0 0 {name=MS2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l44 lab=vp}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l45 lab=su}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l46 lab=vn}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l47 lab=vss}
T {start-up injection} 260 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -450 0 0 {name=MS3 W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l48 lab=su}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l49 lab=vn}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l51 lab=vss}
T {turns MS2 off once vn is up} 460 -470 0 0 0.2 0.2 {}
C {devices/opin.sym} -400 -200 0 0 {name=p1 lab=vb2}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=fs}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -350 0 0 {name=MFP W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -380 0 0 {name=l70 lab=vbp_ref}
C {devices/lab_pin.sym} 980 -350 0 0 {name=l71 lab=fs}
C {devices/lab_pin.sym} 1020 -320 0 0 {name=l72 lab=vbp}
C {devices/lab_pin.sym} 1020 -350 0 0 {name=l73 lab=vss}
T {shorts RFP while fs is high, because RFP and CFP take about 5 us to settle; NMOS, because vbp sits near 0.45 V at ss_cold} 1060 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -700 0 0 {name=RT L=2000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -730 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 0 -670 0 0 {name=l75 lab=nt}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l76 lab=vss}
T {about 2 Mohm} 40 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -700 0 0 {name=CT W=30 L=30 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -730 0 0 {name=l77 lab=nt}
C {devices/lab_pin.sym} 150 -670 0 0 {name=l78 lab=vss}
T {about 8 pF, so fs stays high for at least 4 us after a 10 us supply ramp with res and cap low at -20 C} 190 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -760 0 0 {name=MTP1 W=1 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -790 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 280 -760 0 0 {name=l80 lab=nt}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l81 lab=ta}
C {devices/lab_pin.sym} 320 -760 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -640 0 0 {name=MTN1 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l83 lab=ta}
C {devices/lab_pin.sym} 280 -640 0 0 {name=l84 lab=nt}
C {devices/lab_pin.sym} 320 -610 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 320 -640 0 0 {name=l86 lab=vss}
T {strong lvt pull-up and long pull-down put the trip point near two thirds of the supply, so the release waits for nt even while the supply ramps; the long device also limits the current while nt passes it} 360 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -760 0 0 {name=MTP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -790 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 480 -760 0 0 {name=l88 lab=ta}
C {devices/lab_pin.sym} 520 -730 0 0 {name=l89 lab=fsb}
C {devices/lab_pin.sym} 520 -760 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -640 0 0 {name=MTN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -670 0 0 {name=l91 lab=fsb}
C {devices/lab_pin.sym} 480 -640 0 0 {name=l92 lab=ta}
C {devices/lab_pin.sym} 520 -610 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 520 -640 0 0 {name=l94 lab=vss}
T {minimum inverter, restores the edge after the slow first stage} 560 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -760 0 0 {name=MTP3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -790 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 680 -760 0 0 {name=l96 lab=fsb}
C {devices/lab_pin.sym} 720 -730 0 0 {name=l97 lab=fs}
C {devices/lab_pin.sym} 720 -760 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -640 0 0 {name=MTN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -670 0 0 {name=l99 lab=fs}
C {devices/lab_pin.sym} 680 -640 0 0 {name=l100 lab=fsb}
C {devices/lab_pin.sym} 720 -610 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 720 -640 0 0 {name=l102 lab=vss}
T {drives the four fast-settling switches at the M2 gates} 760 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 -200 0 0 {name=RFP L=1000 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l60 lab=vbp_ref}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l61 lab=vbp}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l62 lab=vss}
T {about 1 Mohm, with CFP a 30 kHz pole that keeps the reference's noise off the sources at z in a BLE channel} 1060 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -200 0 0 {name=CFP W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -230 0 0 {name=l63 lab=vbp}
C {devices/lab_pin.sym} 1150 -170 0 0 {name=l64 lab=vdd}
T {5.4 pF to vdd} 1210 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=RFB L=100 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l65 lab=vb2_ref}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l66 lab=vb2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l67 lab=vss}
T {same filter on the M2 gate bias} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 150 0 0 {name=MFB W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l103 lab=vb2_ref}
C {devices/lab_pin.sym} 980 150 0 0 {name=l104 lab=fs}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l105 lab=vb2}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l106 lab=vss}
T {shorts RFB while fs is high, because vb2 then carries the four coupling capacitors at the M2 gates} 1060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 0 0 0 {name=CFB W=30 L=30 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1150 -30 0 0 {name=l68 lab=vb2}
C {devices/lab_pin.sym} 1150 30 0 0 {name=l69 lab=vss}
T {mirror copy of MP1} 260 -220 0 0 0.2 0.2 {}
T {5.4 pF} 1210 -20 0 0 0.2 0.2 {}
