v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_gen    switched mirror bias} -40 -200 0 0 0.6 0.6 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=iref}
C {ipin.sym} -200 -70 0 0 {name=p2 lab=en}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=en_b}
C {opin.sym} -200 -10 0 0 {name=p4 lab=pb_drv}
C {opin.sym} -200 20 0 0 {name=p5 lab=vb_ps}
C {opin.sym} -200 50 0 0 {name=p6 lab=vpark}
C {iopin.sym} -200 80 0 0 {name=p7 lab=vdd}
C {iopin.sym} -200 110 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=M1 L=0.15 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 100 60 0 1 {name=l2 sig_type=std_logic lab=en}
C {lab_pin.sym} 140 90 0 0 {name=l3 sig_type=std_logic lab=nref}
C {lab_pin.sym} 140 60 0 0 {name=l4 sig_type=std_logic lab=vss}
T {reference switch, 20 um so it passes 20 uA at ss_cold} 60 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 460 60 0 0 {name=M2 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 30 0 0 {name=l5 sig_type=std_logic lab=nref}
C {lab_pin.sym} 440 60 0 1 {name=l6 sig_type=std_logic lab=nref}
C {lab_pin.sym} 480 90 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 60 0 0 {name=l8 sig_type=std_logic lab=vss}
T {reference diode, 20 uA} 400 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=M3 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=pb_drv}
C {lab_pin.sym} 780 60 0 1 {name=l10 sig_type=std_logic lab=nref}
C {lab_pin.sym} 820 90 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 60 0 0 {name=l12 sig_type=std_logic lab=vss}
T {1:1 into the pmos mirror} 740 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1140 60 0 0 {name=M4 L=1 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 60 0 1 {name=l14 sig_type=std_logic lab=pb_drv}
C {lab_pin.sym} 1160 90 0 0 {name=l15 sig_type=std_logic lab=pb_drv}
C {lab_pin.sym} 1160 60 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {pmos diode, 20 uA, also the driver segment mirrors} 1080 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1480 60 0 0 {name=M6 L=1 W=28 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 60 0 1 {name=l18 sig_type=std_logic lab=pb_drv}
C {lab_pin.sym} 1500 90 0 0 {name=l19 sig_type=std_logic lab=vb_ps}
C {lab_pin.sym} 1500 60 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {140 uA into the power replica} 1420 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 120 320 0 0 {name=M7 L=1 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 290 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 320 0 1 {name=l22 sig_type=std_logic lab=pb_drv}
C {lab_pin.sym} 140 350 0 0 {name=l23 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 140 320 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {10 uA park current} 60 370 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 460 320 0 0 {name=M9 L=0.15 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l25 sig_type=std_logic lab=vb_ps}
C {lab_pin.sym} 440 320 0 1 {name=l26 sig_type=std_logic lab=vb_ps}
C {lab_pin.sym} 480 350 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 320 0 0 {name=l28 sig_type=std_logic lab=vss}
T {power finger replica, 2 um fingers} 400 370 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=M10 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l29 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 780 320 0 1 {name=l30 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 820 350 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 320 0 0 {name=l32 sig_type=std_logic lab=vss}
T {vpark about 0.8 V} 740 370 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1140 320 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 290 0 0 {name=l33 sig_type=std_logic lab=nref}
C {lab_pin.sym} 1120 320 0 1 {name=l34 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1160 350 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 320 0 0 {name=l36 sig_type=std_logic lab=vss}
T {sleep pull-down} 1080 370 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1480 320 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 290 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1460 320 0 1 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 1500 350 0 0 {name=l39 sig_type=std_logic lab=pb_drv}
C {lab_pin.sym} 1500 320 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {sleep pull-up} 1420 370 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 120 580 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 550 0 0 {name=l41 sig_type=std_logic lab=vb_ps}
C {lab_pin.sym} 100 580 0 1 {name=l42 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 140 610 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 580 0 0 {name=l44 sig_type=std_logic lab=vss}
T {sleep pull-down} 60 630 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 460 580 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 550 0 0 {name=l45 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 440 580 0 1 {name=l46 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 480 610 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 580 0 0 {name=l48 sig_type=std_logic lab=vss}
T {sleep pull-down} 400 630 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 800 580 0 0 {name=Cw2 value=10f m=1}
C {lab_pin.sym} 800 550 0 0 {name=l49 sig_type=std_logic lab=vb_ps}
C {lab_pin.sym} 800 610 0 0 {name=l50 sig_type=std_logic lab=vss}
T {wire load estimate} 740 630 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 1140 580 0 0 {name=Cw3 value=20f m=1}
C {lab_pin.sym} 1140 550 0 0 {name=l51 sig_type=std_logic lab=pb_drv}
C {lab_pin.sym} 1140 610 0 0 {name=l52 sig_type=std_logic lab=vss}
T {wire load estimate, runs to the driver array} 1080 630 0 0 0.2 0.2 {layer=8}
