v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {driver_array    switched-cascode gain array, 1-2-3 units} -40 -200 0 0 0.6 0.6 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=g}
C {opin.sym} -200 -70 0 0 {name=p2 lab=d}
C {ipin.sym} -200 -40 0 0 {name=p3 lab=pb_drv}
C {ipin.sym} -200 -10 0 0 {name=p4 lab=vpark}
C {ipin.sym} -200 20 0 0 {name=p5 lab=seg_on0}
C {ipin.sym} -200 50 0 0 {name=p6 lab=seg_on1}
C {ipin.sym} -200 80 0 0 {name=p7 lab=seg_on2}
C {iopin.sym} -200 110 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 140 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=M00 L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 30 0 0 {name=l1 sig_type=std_logic lab=x0}
C {lab_pin.sym} 100 60 0 1 {name=l2 sig_type=std_logic lab=g0}
C {lab_pin.sym} 140 90 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 60 0 0 {name=l4 sig_type=std_logic lab=vss}
T {unit input, 0.8 mA at 50 uA/um} 60 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 460 60 0 0 {name=M01 L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 30 0 0 {name=l5 sig_type=std_logic lab=d}
C {lab_pin.sym} 440 60 0 1 {name=l6 sig_type=std_logic lab=cg0}
C {lab_pin.sym} 480 90 0 0 {name=l7 sig_type=std_logic lab=x0}
C {lab_pin.sym} 480 60 0 0 {name=l8 sig_type=std_logic lab=vss}
T {unit cascode, same size as the input} 400 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 60 0 0 {name=M10 L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=x1}
C {lab_pin.sym} 780 60 0 1 {name=l10 sig_type=std_logic lab=g1}
C {lab_pin.sym} 820 90 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 60 0 0 {name=l12 sig_type=std_logic lab=vss}
T {unit input} 740 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1140 60 0 0 {name=M11 L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 30 0 0 {name=l13 sig_type=std_logic lab=d}
C {lab_pin.sym} 1120 60 0 1 {name=l14 sig_type=std_logic lab=cg1}
C {lab_pin.sym} 1160 90 0 0 {name=l15 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1160 60 0 0 {name=l16 sig_type=std_logic lab=vss}
T {unit cascode} 1080 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1480 60 0 0 {name=M12 L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 30 0 0 {name=l17 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1460 60 0 1 {name=l18 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1500 90 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 60 0 0 {name=l20 sig_type=std_logic lab=vss}
T {unit input} 1420 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1820 60 0 0 {name=M13 L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 30 0 0 {name=l21 sig_type=std_logic lab=d}
C {lab_pin.sym} 1800 60 0 1 {name=l22 sig_type=std_logic lab=cg1}
C {lab_pin.sym} 1840 90 0 0 {name=l23 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1840 60 0 0 {name=l24 sig_type=std_logic lab=vss}
T {unit cascode} 1760 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 120 320 0 0 {name=M20 L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 290 0 0 {name=l25 sig_type=std_logic lab=x2}
C {lab_pin.sym} 100 320 0 1 {name=l26 sig_type=std_logic lab=g2}
C {lab_pin.sym} 140 350 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 320 0 0 {name=l28 sig_type=std_logic lab=vss}
T {unit input} 60 370 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 460 320 0 0 {name=M21 L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=l29 sig_type=std_logic lab=d}
C {lab_pin.sym} 440 320 0 1 {name=l30 sig_type=std_logic lab=cg2}
C {lab_pin.sym} 480 350 0 0 {name=l31 sig_type=std_logic lab=x2}
C {lab_pin.sym} 480 320 0 0 {name=l32 sig_type=std_logic lab=vss}
T {unit cascode} 400 370 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=M22 L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l33 sig_type=std_logic lab=x2}
C {lab_pin.sym} 780 320 0 1 {name=l34 sig_type=std_logic lab=g2}
C {lab_pin.sym} 820 350 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 320 0 0 {name=l36 sig_type=std_logic lab=vss}
T {unit input} 740 370 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1140 320 0 0 {name=M23 L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 290 0 0 {name=l37 sig_type=std_logic lab=d}
C {lab_pin.sym} 1120 320 0 1 {name=l38 sig_type=std_logic lab=cg2}
C {lab_pin.sym} 1160 350 0 0 {name=l39 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1160 320 0 0 {name=l40 sig_type=std_logic lab=vss}
T {unit cascode} 1080 370 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1480 320 0 0 {name=M24 L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 290 0 0 {name=l41 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1460 320 0 1 {name=l42 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1500 350 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 320 0 0 {name=l44 sig_type=std_logic lab=vss}
T {unit input} 1420 370 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1820 320 0 0 {name=M25 L=0.15 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 290 0 0 {name=l45 sig_type=std_logic lab=d}
C {lab_pin.sym} 1800 320 0 1 {name=l46 sig_type=std_logic lab=cg2}
C {lab_pin.sym} 1840 350 0 0 {name=l47 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1840 320 0 0 {name=l48 sig_type=std_logic lab=vss}
T {unit cascode} 1760 370 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 580 0 0 {name=C00 W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 120 550 0 0 {name=l49 sig_type=std_logic lab=g}
C {lab_pin.sym} 120 610 0 0 {name=l50 sig_type=std_logic lab=g0}
T {seg 0 coupling, 5x its gates} 60 630 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 460 580 0 0 {name=R00 L=3.5 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 460 550 0 0 {name=l51 sig_type=std_logic lab=b0}
C {lab_pin.sym} 460 610 0 0 {name=l52 sig_type=std_logic lab=g0}
C {lab_pin.sym} 440 580 0 1 {name=l53 sig_type=std_logic lab=vss}
T {seg 0 gate feed, 4.4 kohm} 400 630 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 580 0 0 {name=C01 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 550 0 0 {name=l54 sig_type=std_logic lab=cg0}
C {lab_pin.sym} 800 610 0 0 {name=l55 sig_type=std_logic lab=vss}
T {seg 0 cascode gate RF ground} 740 630 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1140 580 0 0 {name=M010 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 550 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 580 0 1 {name=l57 sig_type=std_logic lab=seg_on0}
C {lab_pin.sym} 1160 610 0 0 {name=l58 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1160 580 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {seg 0 control inverter} 1080 630 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1480 580 0 0 {name=M011 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 550 0 0 {name=l60 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1460 580 0 1 {name=l61 sig_type=std_logic lab=seg_on0}
C {lab_pin.sym} 1500 610 0 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 580 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 580 0 0 {name=M012 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 550 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 580 0 1 {name=l65 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1840 610 0 0 {name=l66 sig_type=std_logic lab=cg0}
C {lab_pin.sym} 1840 580 0 0 {name=l67 sig_type=std_logic lab=vdd}
T {seg 0 cascode gate to vdd} 1760 630 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 120 840 0 0 {name=M013 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 810 0 0 {name=l68 sig_type=std_logic lab=cg0}
C {lab_pin.sym} 100 840 0 1 {name=l69 sig_type=std_logic lab=off0}
C {lab_pin.sym} 140 870 0 0 {name=l70 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 140 840 0 0 {name=l71 sig_type=std_logic lab=vss}
T {seg 0 cascode gate to vpark} 60 890 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 460 840 0 0 {name=M014 L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 810 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 840 0 1 {name=l73 sig_type=std_logic lab=off0}
C {lab_pin.sym} 480 870 0 0 {name=l74 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 480 840 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {seg 0 bias current switch} 400 890 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 800 840 0 0 {name=M015 L=0.5 W=29 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 810 0 0 {name=l76 sig_type=std_logic lab=sw0}
C {lab_pin.sym} 780 840 0 1 {name=l77 sig_type=std_logic lab=pb_drv}
C {lab_pin.sym} 820 870 0 0 {name=l78 sig_type=std_logic lab=b0}
C {lab_pin.sym} 820 840 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {seg 0 mirror, 0.21 mA at tt} 740 890 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1140 840 0 0 {name=M016 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 810 0 0 {name=l80 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1120 840 0 1 {name=l81 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1160 870 0 0 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 840 0 0 {name=l83 sig_type=std_logic lab=vss}
T {seg 0 replica, two unit fingers} 1080 890 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1480 840 0 0 {name=M018 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 810 0 0 {name=l84 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1460 840 0 1 {name=l85 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1500 870 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 840 0 0 {name=l87 sig_type=std_logic lab=vss}
T {seg 0 bias off} 1420 890 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1820 840 0 0 {name=M017 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 810 0 0 {name=l88 sig_type=std_logic lab=x0}
C {lab_pin.sym} 1800 840 0 1 {name=l89 sig_type=std_logic lab=off0}
C {lab_pin.sym} 1840 870 0 0 {name=l90 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 1840 840 0 0 {name=l91 sig_type=std_logic lab=vss}
T {seg 0 source park clamp} 1760 890 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1100 0 0 {name=C10 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l96 sig_type=std_logic lab=g}
C {lab_pin.sym} 800 1130 0 0 {name=l97 sig_type=std_logic lab=g1}
T {seg 1 coupling, 5x its gates} 740 1150 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1140 1100 0 0 {name=R10 L=3.5 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1140 1070 0 0 {name=l98 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1140 1130 0 0 {name=l99 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1120 1100 0 1 {name=l100 sig_type=std_logic lab=vss}
T {seg 1 gate feed, 4.4 kohm} 1080 1150 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1100 0 0 {name=C11 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 1070 0 0 {name=l101 sig_type=std_logic lab=cg1}
C {lab_pin.sym} 1480 1130 0 0 {name=l102 sig_type=std_logic lab=vss}
T {seg 1 cascode gate RF ground} 1420 1150 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1100 0 0 {name=M110 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1070 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 1100 0 1 {name=l104 sig_type=std_logic lab=seg_on1}
C {lab_pin.sym} 1840 1130 0 0 {name=l105 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1840 1100 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {seg 1 control inverter} 1760 1150 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 120 1360 0 0 {name=M111 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 1330 0 0 {name=l107 sig_type=std_logic lab=off1}
C {lab_pin.sym} 100 1360 0 1 {name=l108 sig_type=std_logic lab=seg_on1}
C {lab_pin.sym} 140 1390 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 1360 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 1360 0 0 {name=M112 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1330 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1360 0 1 {name=l112 sig_type=std_logic lab=off1}
C {lab_pin.sym} 480 1390 0 0 {name=l113 sig_type=std_logic lab=cg1}
C {lab_pin.sym} 480 1360 0 0 {name=l114 sig_type=std_logic lab=vdd}
T {seg 1 cascode gate to vdd} 400 1410 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 1360 0 0 {name=M113 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1330 0 0 {name=l115 sig_type=std_logic lab=cg1}
C {lab_pin.sym} 780 1360 0 1 {name=l116 sig_type=std_logic lab=off1}
C {lab_pin.sym} 820 1390 0 0 {name=l117 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 820 1360 0 0 {name=l118 sig_type=std_logic lab=vss}
T {seg 1 cascode gate to vpark} 740 1410 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1360 0 0 {name=M114 L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1330 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1360 0 1 {name=l120 sig_type=std_logic lab=off1}
C {lab_pin.sym} 1160 1390 0 0 {name=l121 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1160 1360 0 0 {name=l122 sig_type=std_logic lab=vdd}
T {seg 1 bias current switch} 1080 1410 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1360 0 0 {name=M115 L=0.5 W=29 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1330 0 0 {name=l123 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 1460 1360 0 1 {name=l124 sig_type=std_logic lab=pb_drv}
C {lab_pin.sym} 1500 1390 0 0 {name=l125 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1500 1360 0 0 {name=l126 sig_type=std_logic lab=vdd}
T {seg 1 mirror, 0.21 mA at tt} 1420 1410 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1820 1360 0 0 {name=M116 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1330 0 0 {name=l127 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1800 1360 0 1 {name=l128 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1840 1390 0 0 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 1360 0 0 {name=l130 sig_type=std_logic lab=vss}
T {seg 1 replica, two unit fingers} 1760 1410 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 120 1620 0 0 {name=M118 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 1590 0 0 {name=l131 sig_type=std_logic lab=b1}
C {lab_pin.sym} 100 1620 0 1 {name=l132 sig_type=std_logic lab=off1}
C {lab_pin.sym} 140 1650 0 0 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 1620 0 0 {name=l134 sig_type=std_logic lab=vss}
T {seg 1 bias off} 60 1670 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 460 1620 0 0 {name=M117 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1590 0 0 {name=l135 sig_type=std_logic lab=x1}
C {lab_pin.sym} 440 1620 0 1 {name=l136 sig_type=std_logic lab=off1}
C {lab_pin.sym} 480 1650 0 0 {name=l137 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 480 1620 0 0 {name=l138 sig_type=std_logic lab=vss}
T {seg 1 source park clamp} 400 1670 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1620 0 0 {name=C20 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 1590 0 0 {name=l143 sig_type=std_logic lab=g}
C {lab_pin.sym} 1480 1650 0 0 {name=l144 sig_type=std_logic lab=g2}
T {seg 2 coupling, 5x its gates} 1420 1670 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 1820 1620 0 0 {name=R20 L=3.5 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1820 1590 0 0 {name=l145 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1820 1650 0 0 {name=l146 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1800 1620 0 1 {name=l147 sig_type=std_logic lab=vss}
T {seg 2 gate feed, 4.4 kohm} 1760 1670 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1880 0 0 {name=C21 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 120 1850 0 0 {name=l148 sig_type=std_logic lab=cg2}
C {lab_pin.sym} 120 1910 0 0 {name=l149 sig_type=std_logic lab=vss}
T {seg 2 cascode gate RF ground} 60 1930 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 460 1880 0 0 {name=M210 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1850 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 1880 0 1 {name=l151 sig_type=std_logic lab=seg_on2}
C {lab_pin.sym} 480 1910 0 0 {name=l152 sig_type=std_logic lab=off2}
C {lab_pin.sym} 480 1880 0 0 {name=l153 sig_type=std_logic lab=vdd}
T {seg 2 control inverter} 400 1930 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 1880 0 0 {name=M211 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1850 0 0 {name=l154 sig_type=std_logic lab=off2}
C {lab_pin.sym} 780 1880 0 1 {name=l155 sig_type=std_logic lab=seg_on2}
C {lab_pin.sym} 820 1910 0 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1880 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1140 1880 0 0 {name=M212 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 1850 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1880 0 1 {name=l159 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1160 1910 0 0 {name=l160 sig_type=std_logic lab=cg2}
C {lab_pin.sym} 1160 1880 0 0 {name=l161 sig_type=std_logic lab=vdd}
T {seg 2 cascode gate to vdd} 1080 1930 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1880 0 0 {name=M213 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1850 0 0 {name=l162 sig_type=std_logic lab=cg2}
C {lab_pin.sym} 1460 1880 0 1 {name=l163 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1500 1910 0 0 {name=l164 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 1500 1880 0 0 {name=l165 sig_type=std_logic lab=vss}
T {seg 2 cascode gate to vpark} 1420 1930 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1880 0 0 {name=M214 L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1840 1850 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 1880 0 1 {name=l167 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1840 1910 0 0 {name=l168 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 1840 1880 0 0 {name=l169 sig_type=std_logic lab=vdd}
T {seg 2 bias current switch} 1760 1930 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 120 2140 0 0 {name=M215 L=0.5 W=29 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 2110 0 0 {name=l170 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 100 2140 0 1 {name=l171 sig_type=std_logic lab=pb_drv}
C {lab_pin.sym} 140 2170 0 0 {name=l172 sig_type=std_logic lab=b2}
C {lab_pin.sym} 140 2140 0 0 {name=l173 sig_type=std_logic lab=vdd}
T {seg 2 mirror, 0.21 mA at tt} 60 2190 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 460 2140 0 0 {name=M216 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 2110 0 0 {name=l174 sig_type=std_logic lab=b2}
C {lab_pin.sym} 440 2140 0 1 {name=l175 sig_type=std_logic lab=b2}
C {lab_pin.sym} 480 2170 0 0 {name=l176 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 2140 0 0 {name=l177 sig_type=std_logic lab=vss}
T {seg 2 replica, two unit fingers} 400 2190 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 800 2140 0 0 {name=M218 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2110 0 0 {name=l178 sig_type=std_logic lab=b2}
C {lab_pin.sym} 780 2140 0 1 {name=l179 sig_type=std_logic lab=off2}
C {lab_pin.sym} 820 2170 0 0 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 2140 0 0 {name=l181 sig_type=std_logic lab=vss}
T {seg 2 bias off} 740 2190 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1140 2140 0 0 {name=M217 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 2110 0 0 {name=l182 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1120 2140 0 1 {name=l183 sig_type=std_logic lab=off2}
C {lab_pin.sym} 1160 2170 0 0 {name=l184 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 1160 2140 0 0 {name=l185 sig_type=std_logic lab=vss}
T {seg 2 source park clamp} 1080 2190 0 0 0.2 0.2 {layer=8}
