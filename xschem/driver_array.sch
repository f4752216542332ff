v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
driver_array    switched-cascode gain array, 1-2-3 units
------------------------------------------------------------} -200 -460 0 0 0.4 0.4 {}
C {ipin.sym} -200 920 0 0 {name=p1 lab=g}
C {opin.sym} 4080 -160 0 0 {name=p2 lab=d}
C {ipin.sym} -200 -300 0 0 {name=p3 lab=pb_drv}
C {ipin.sym} -200 -260 0 0 {name=p4 lab=vpark}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=seg_on0}
C {ipin.sym} -200 -180 0 0 {name=p6 lab=seg_on1}
C {ipin.sym} -200 -140 0 0 {name=p7 lab=seg_on2}
C {iopin.sym} -200 -60 2 0 {name=p8 lab=vdd}
C {iopin.sym} -200 0 2 0 {name=p9 lab=vss}
N -200 -60 -160 -60 {lab=vdd}
C {devices/vdd.sym} -160 -60 0 0 {name=l1 lab=vdd global=false}
N -200 0 -160 0 {lab=vss}
C {devices/gnd.sym} -160 0 0 0 {name=l2 lab=vss global=false}
N 360 -160 1720 -160 {lab=d}
N 1720 -160 1940 -160 {lab=d}
N 1940 -160 3080 -160 {lab=d}
N 3080 -160 3300 -160 {lab=d}
N 3300 -160 3520 -160 {lab=d}
N 3520 -160 3980 -160 {lab=d}
N 3980 -160 4080 -160 {lab=d}
N -200 920 0 920 {lab=g}
N 0 920 1360 920 {lab=g}
N 1360 920 2720 920 {lab=g}
C {sky130_fd_pr/nfet3_01v8.sym} 340 0 0 0 {name=M01 L=0.15 W=16 nf=8 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 360 -160 360 -30 {lab=d}
N 320 0 280 0 {lab=cg0}
C {lab_pin.sym} 280 0 0 0 {name=l4 sig_type=std_logic lab=cg0}
C {sky130_fd_pr/nfet3_01v8.sym} 340 160 0 0 {name=M00 L=0.15 W=16 nf=8 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 360 30 360 80 {lab=x0}
N 360 80 360 130 {lab=x0}
C {devices/gnd.sym} 360 190 0 0 {name=l5 lab=vss global=false}
N 320 160 320 300 {lab=g0}
T {unit cascode, same size as the input} 370 -110 0 0 0.2 0.2 {layer=8}
T {unit input, 0.8 mA at 50 uA/um} 370 220 0 0 0.2 0.2 {layer=8}
C {lab_wire.sym} 420 80 0 0 {name=l6 sig_type=std_logic lab=x0}
N 360 80 480 80 {lab=x0}
N 480 80 680 80 {lab=x0}
C {sky130_fd_pr/nfet3_01v8.sym} 660 110 0 0 {name=M017 L=0.15 W=0.5 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 640 110 600 110 {lab=off0}
C {lab_pin.sym} 600 110 0 0 {name=l8 sig_type=std_logic lab=off0}
N 680 140 680 170 {lab=vpark}
C {lab_pin.sym} 680 170 0 1 {name=l9 sig_type=std_logic lab=vpark}
T {seg 0 source park clamp} 620 200 0 0 0.2 0.2 {layer=8}
N 0 920 0 300 {lab=g}
C {sky130_fd_pr/cap_mim_m3_1.sym} 30 300 3 0 {name=C00 W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {seg 0 coupling, 5x its gates} -40 190 0 0 0.2 0.2 {layer=8}
N 60 300 180 300 {lab=g0}
N 180 300 260 300 {lab=g0}
N 260 300 320 300 {lab=g0}
C {lab_wire.sym} 220 300 0 0 {name=l10 sig_type=std_logic lab=g0}
C {sky130_fd_pr/res_high_po_0p35.sym} 180 360 2 0 {name=R00 L=3.5 mult=1 model=res_high_po_0p35 spiceprefix=X}
N 180 300 180 330 {lab=g0}
C {devices/gnd.sym} 200 360 0 0 {name=l11 lab=vss global=false}
T {seg 0 gate feed,
4.4 kohm} 20 430 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet3_01v8.sym} 320 520 0 0 {name=M014 L=0.15 W=16 nf=4 body=vdd mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 340 490 0 0 {name=l13 lab=vdd global=false}
N 300 520 280 520 {lab=off0}
C {lab_pin.sym} 280 520 0 0 {name=l14 sig_type=std_logic lab=off0}
T {seg 0 bias current switch} 270 430 0 0 0.2 0.2 {layer=8}
N 340 550 340 610 {lab=sw0}
C {lab_wire.sym} 340 580 0 0 {name=l15 sig_type=std_logic lab=sw0}
C {sky130_fd_pr/pfet3_01v8.sym} 320 640 0 0 {name=M015 L=0.5 W=29 nf=2 body=vdd mult=1 model=pfet_01v8 spiceprefix=X}
N 300 640 280 640 {lab=pb_drv}
C {lab_pin.sym} 280 640 0 0 {name=l16 sig_type=std_logic lab=pb_drv}
T {seg 0 mirror,
0.21 mA at tt} 440 625 0 0 0.2 0.2 {layer=8}
N 340 670 340 690 {lab=b0}
N 340 690 340 710 {lab=b0}
C {sky130_fd_pr/nfet3_01v8.sym} 320 740 0 0 {name=M016 L=0.15 W=4 nf=2 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 340 770 0 0 {name=l17 lab=vss global=false}
N 340 690 280 690 {lab=b0}
N 280 690 280 740 {lab=b0}
N 280 740 300 740 {lab=b0}
N 180 390 180 690 {lab=b0}
N 180 690 280 690 {lab=b0}
C {lab_wire.sym} 220 690 0 0 {name=l18 sig_type=std_logic lab=b0}
T {seg 0 replica,
two unit fingers} 270 800 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet3_01v8.sym} 520 740 0 0 {name=M018 L=0.15 W=0.5 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 540 770 0 0 {name=l19 lab=vss global=false}
N 500 740 480 740 {lab=off0}
C {lab_pin.sym} 480 740 0 0 {name=l20 sig_type=std_logic lab=off0}
N 540 710 540 690 {lab=b0}
N 540 690 340 690 {lab=b0}
T {seg 0 bias off} 480 800 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet3_01v8.sym} 720 520 0 0 {name=M010 L=0.15 W=1 nf=1 body=vdd mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 740 490 0 0 {name=l21 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8.sym} 720 620 0 0 {name=M011 L=0.15 W=0.5 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 740 650 0 0 {name=l22 lab=vss global=false}
N 700 520 700 570 {lab=seg_on0}
N 700 570 700 620 {lab=seg_on0}
N 700 570 660 570 {lab=seg_on0}
C {lab_pin.sym} 660 570 0 0 {name=l23 sig_type=std_logic lab=seg_on0}
N 740 550 740 570 {lab=off0}
N 740 570 740 590 {lab=off0}
T {seg 0 control inverter} 670 430 0 0 0.2 0.2 {layer=8}
N 740 570 940 570 {lab=off0}
C {lab_wire.sym} 820 570 0 0 {name=l24 sig_type=std_logic lab=off0}
C {sky130_fd_pr/pfet3_01v8.sym} 960 520 0 0 {name=M012 L=0.15 W=2 nf=1 body=vdd mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 980 490 0 0 {name=l25 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8.sym} 960 620 0 0 {name=M013 L=0.15 W=1 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 940 520 940 570 {lab=off0}
N 940 570 940 620 {lab=off0}
N 980 550 980 570 {lab=cg0}
N 980 570 980 590 {lab=cg0}
N 980 650 980 670 {lab=vpark}
C {lab_pin.sym} 980 670 0 1 {name=l26 sig_type=std_logic lab=vpark}
T {seg 0 cascode gate to vdd} 910 430 0 0 0.2 0.2 {layer=8}
T {seg 0 cascode gate
to vpark} 920 700 0 0 0.2 0.2 {layer=8}
N 980 570 1140 570 {lab=cg0}
N 1140 570 1260 570 {lab=cg0}
C {lab_pin.sym} 1260 570 0 1 {name=l27 sig_type=std_logic lab=cg0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 600 0 0 {name=C01 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/gnd.sym} 1140 630 0 0 {name=l28 lab=vss global=false}
T {seg 0 cascode gate
RF ground} 1100 680 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 0 0 0 {name=M11 L=0.15 W=16 nf=8 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 1720 -160 1720 -30 {lab=d}
N 1680 0 1640 0 {lab=cg1}
C {lab_pin.sym} 1640 0 0 0 {name=l29 sig_type=std_logic lab=cg1}
C {sky130_fd_pr/nfet3_01v8.sym} 1700 160 0 0 {name=M10 L=0.15 W=16 nf=8 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 1720 30 1720 80 {lab=x1}
N 1720 80 1720 130 {lab=x1}
C {devices/gnd.sym} 1720 190 0 0 {name=l30 lab=vss global=false}
N 1680 160 1680 300 {lab=g1}
T {unit cascode} 1730 -110 0 0 0.2 0.2 {layer=8}
T {unit input} 1730 220 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet3_01v8.sym} 1920 0 0 0 {name=M13 L=0.15 W=16 nf=8 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 1940 -160 1940 -30 {lab=d}
N 1900 0 1860 0 {lab=cg1}
C {lab_pin.sym} 1860 0 0 0 {name=l31 sig_type=std_logic lab=cg1}
C {sky130_fd_pr/nfet3_01v8.sym} 1920 160 0 0 {name=M12 L=0.15 W=16 nf=8 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 1940 30 1940 80 {lab=x1}
N 1940 80 1940 130 {lab=x1}
C {devices/gnd.sym} 1940 190 0 0 {name=l32 lab=vss global=false}
N 1900 160 1900 300 {lab=g1}
T {unit cascode} 1950 -110 0 0 0.2 0.2 {layer=8}
T {unit input} 1950 220 0 0 0.2 0.2 {layer=8}
N 1720 80 1940 80 {lab=x1}
C {lab_wire.sym} 2000 80 0 0 {name=l33 sig_type=std_logic lab=x1}
N 1940 80 2060 80 {lab=x1}
N 2060 80 2260 80 {lab=x1}
C {sky130_fd_pr/nfet3_01v8.sym} 2240 110 0 0 {name=M117 L=0.15 W=0.5 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 2220 110 2180 110 {lab=off1}
C {lab_pin.sym} 2180 110 0 0 {name=l35 sig_type=std_logic lab=off1}
N 2260 140 2260 170 {lab=vpark}
C {lab_pin.sym} 2260 170 0 1 {name=l36 sig_type=std_logic lab=vpark}
T {seg 1 source park clamp} 2200 200 0 0 0.2 0.2 {layer=8}
N 1360 920 1360 300 {lab=g}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1390 300 3 0 {name=C10 W=11 L=11 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {seg 1 coupling, 5x its gates} 1320 190 0 0 0.2 0.2 {layer=8}
N 1420 300 1540 300 {lab=g1}
N 1540 300 1620 300 {lab=g1}
N 1620 300 1680 300 {lab=g1}
N 1680 300 1900 300 {lab=g1}
C {lab_wire.sym} 1580 300 0 0 {name=l37 sig_type=std_logic lab=g1}
C {sky130_fd_pr/res_high_po_0p35.sym} 1540 360 2 0 {name=R10 L=3.5 mult=1 model=res_high_po_0p35 spiceprefix=X}
N 1540 300 1540 330 {lab=g1}
C {devices/gnd.sym} 1560 360 0 0 {name=l38 lab=vss global=false}
T {seg 1 gate feed,
4.4 kohm} 1380 430 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 520 0 0 {name=M114 L=0.15 W=16 nf=4 body=vdd mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 1700 490 0 0 {name=l40 lab=vdd global=false}
N 1660 520 1640 520 {lab=off1}
C {lab_pin.sym} 1640 520 0 0 {name=l41 sig_type=std_logic lab=off1}
T {seg 1 bias current switch} 1630 430 0 0 0.2 0.2 {layer=8}
N 1700 550 1700 610 {lab=sw1}
C {lab_wire.sym} 1700 580 0 0 {name=l42 sig_type=std_logic lab=sw1}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 640 0 0 {name=M115 L=0.5 W=29 nf=2 body=vdd mult=1 model=pfet_01v8 spiceprefix=X}
N 1660 640 1640 640 {lab=pb_drv}
C {lab_pin.sym} 1640 640 0 0 {name=l43 sig_type=std_logic lab=pb_drv}
T {seg 1 mirror,
0.21 mA at tt} 1800 625 0 0 0.2 0.2 {layer=8}
N 1700 670 1700 690 {lab=b1}
N 1700 690 1700 710 {lab=b1}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 740 0 0 {name=M116 L=0.15 W=4 nf=2 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 1700 770 0 0 {name=l44 lab=vss global=false}
N 1700 690 1640 690 {lab=b1}
N 1640 690 1640 740 {lab=b1}
N 1640 740 1660 740 {lab=b1}
N 1540 390 1540 690 {lab=b1}
N 1540 690 1640 690 {lab=b1}
C {lab_wire.sym} 1580 690 0 0 {name=l45 sig_type=std_logic lab=b1}
T {seg 1 replica,
two unit fingers} 1630 800 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet3_01v8.sym} 1880 740 0 0 {name=M118 L=0.15 W=0.5 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 1900 770 0 0 {name=l46 lab=vss global=false}
N 1860 740 1840 740 {lab=off1}
C {lab_pin.sym} 1840 740 0 0 {name=l47 sig_type=std_logic lab=off1}
N 1900 710 1900 690 {lab=b1}
N 1900 690 1700 690 {lab=b1}
T {seg 1 bias off} 1840 800 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet3_01v8.sym} 2080 520 0 0 {name=M110 L=0.15 W=1 nf=1 body=vdd mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 2100 490 0 0 {name=l48 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 620 0 0 {name=M111 L=0.15 W=0.5 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 2100 650 0 0 {name=l49 lab=vss global=false}
N 2060 520 2060 570 {lab=seg_on1}
N 2060 570 2060 620 {lab=seg_on1}
N 2060 570 2020 570 {lab=seg_on1}
C {lab_pin.sym} 2020 570 0 0 {name=l50 sig_type=std_logic lab=seg_on1}
N 2100 550 2100 570 {lab=off1}
N 2100 570 2100 590 {lab=off1}
T {seg 1 control inverter} 2030 430 0 0 0.2 0.2 {layer=8}
N 2100 570 2300 570 {lab=off1}
C {lab_wire.sym} 2180 570 0 0 {name=l51 sig_type=std_logic lab=off1}
C {sky130_fd_pr/pfet3_01v8.sym} 2320 520 0 0 {name=M112 L=0.15 W=2 nf=1 body=vdd mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 2340 490 0 0 {name=l52 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8.sym} 2320 620 0 0 {name=M113 L=0.15 W=1 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 2300 520 2300 570 {lab=off1}
N 2300 570 2300 620 {lab=off1}
N 2340 550 2340 570 {lab=cg1}
N 2340 570 2340 590 {lab=cg1}
N 2340 650 2340 670 {lab=vpark}
C {lab_pin.sym} 2340 670 0 1 {name=l53 sig_type=std_logic lab=vpark}
T {seg 1 cascode gate to vdd} 2270 430 0 0 0.2 0.2 {layer=8}
T {seg 1 cascode gate
to vpark} 2280 700 0 0 0.2 0.2 {layer=8}
N 2340 570 2500 570 {lab=cg1}
N 2500 570 2620 570 {lab=cg1}
C {lab_pin.sym} 2620 570 0 1 {name=l54 sig_type=std_logic lab=cg1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 600 0 0 {name=C11 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/gnd.sym} 2500 630 0 0 {name=l55 lab=vss global=false}
T {seg 1 cascode gate
RF ground} 2460 680 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet3_01v8.sym} 3060 0 0 0 {name=M21 L=0.15 W=16 nf=8 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 3080 -160 3080 -30 {lab=d}
N 3040 0 3000 0 {lab=cg2}
C {lab_pin.sym} 3000 0 0 0 {name=l56 sig_type=std_logic lab=cg2}
C {sky130_fd_pr/nfet3_01v8.sym} 3060 160 0 0 {name=M20 L=0.15 W=16 nf=8 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 3080 30 3080 80 {lab=x2}
N 3080 80 3080 130 {lab=x2}
C {devices/gnd.sym} 3080 190 0 0 {name=l57 lab=vss global=false}
N 3040 160 3040 300 {lab=g2}
T {unit cascode} 3090 -110 0 0 0.2 0.2 {layer=8}
T {unit input} 3090 220 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet3_01v8.sym} 3280 0 0 0 {name=M23 L=0.15 W=16 nf=8 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 3300 -160 3300 -30 {lab=d}
N 3260 0 3220 0 {lab=cg2}
C {lab_pin.sym} 3220 0 0 0 {name=l58 sig_type=std_logic lab=cg2}
C {sky130_fd_pr/nfet3_01v8.sym} 3280 160 0 0 {name=M22 L=0.15 W=16 nf=8 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 3300 30 3300 80 {lab=x2}
N 3300 80 3300 130 {lab=x2}
C {devices/gnd.sym} 3300 190 0 0 {name=l59 lab=vss global=false}
N 3260 160 3260 300 {lab=g2}
T {unit cascode} 3310 -110 0 0 0.2 0.2 {layer=8}
T {unit input} 3310 220 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet3_01v8.sym} 3500 0 0 0 {name=M25 L=0.15 W=16 nf=8 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 3520 -160 3520 -30 {lab=d}
N 3480 0 3440 0 {lab=cg2}
C {lab_pin.sym} 3440 0 0 0 {name=l60 sig_type=std_logic lab=cg2}
C {sky130_fd_pr/nfet3_01v8.sym} 3500 160 0 0 {name=M24 L=0.15 W=16 nf=8 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 3520 30 3520 80 {lab=x2}
N 3520 80 3520 130 {lab=x2}
C {devices/gnd.sym} 3520 190 0 0 {name=l61 lab=vss global=false}
N 3480 160 3480 300 {lab=g2}
T {unit cascode} 3530 -110 0 0 0.2 0.2 {layer=8}
T {unit input} 3530 220 0 0 0.2 0.2 {layer=8}
N 3080 80 3300 80 {lab=x2}
N 3300 80 3520 80 {lab=x2}
C {lab_wire.sym} 3580 80 0 0 {name=l62 sig_type=std_logic lab=x2}
N 3520 80 3640 80 {lab=x2}
N 3640 80 3840 80 {lab=x2}
C {sky130_fd_pr/nfet3_01v8.sym} 3820 110 0 0 {name=M217 L=0.15 W=0.5 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 3800 110 3760 110 {lab=off2}
C {lab_pin.sym} 3760 110 0 0 {name=l64 sig_type=std_logic lab=off2}
N 3840 140 3840 170 {lab=vpark}
C {lab_pin.sym} 3840 170 0 1 {name=l65 sig_type=std_logic lab=vpark}
T {seg 2 source park clamp} 3780 200 0 0 0.2 0.2 {layer=8}
N 2720 920 2720 300 {lab=g}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2750 300 3 0 {name=C20 W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {seg 2 coupling, 5x its gates} 2680 190 0 0 0.2 0.2 {layer=8}
N 2780 300 2900 300 {lab=g2}
N 2900 300 2980 300 {lab=g2}
N 2980 300 3040 300 {lab=g2}
N 3040 300 3260 300 {lab=g2}
N 3260 300 3480 300 {lab=g2}
C {lab_wire.sym} 2940 300 0 0 {name=l66 sig_type=std_logic lab=g2}
C {sky130_fd_pr/res_high_po_0p35.sym} 2900 360 2 0 {name=R20 L=3.5 mult=1 model=res_high_po_0p35 spiceprefix=X}
N 2900 300 2900 330 {lab=g2}
C {devices/gnd.sym} 2920 360 0 0 {name=l67 lab=vss global=false}
T {seg 2 gate feed,
4.4 kohm} 2740 430 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet3_01v8.sym} 3040 520 0 0 {name=M214 L=0.15 W=16 nf=4 body=vdd mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 3060 490 0 0 {name=l69 lab=vdd global=false}
N 3020 520 3000 520 {lab=off2}
C {lab_pin.sym} 3000 520 0 0 {name=l70 sig_type=std_logic lab=off2}
T {seg 2 bias current switch} 2990 430 0 0 0.2 0.2 {layer=8}
N 3060 550 3060 610 {lab=sw2}
C {lab_wire.sym} 3060 580 0 0 {name=l71 sig_type=std_logic lab=sw2}
C {sky130_fd_pr/pfet3_01v8.sym} 3040 640 0 0 {name=M215 L=0.5 W=29 nf=2 body=vdd mult=1 model=pfet_01v8 spiceprefix=X}
N 3020 640 3000 640 {lab=pb_drv}
C {lab_pin.sym} 3000 640 0 0 {name=l72 sig_type=std_logic lab=pb_drv}
T {seg 2 mirror,
0.21 mA at tt} 3160 625 0 0 0.2 0.2 {layer=8}
N 3060 670 3060 690 {lab=b2}
N 3060 690 3060 710 {lab=b2}
C {sky130_fd_pr/nfet3_01v8.sym} 3040 740 0 0 {name=M216 L=0.15 W=4 nf=2 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 3060 770 0 0 {name=l73 lab=vss global=false}
N 3060 690 3000 690 {lab=b2}
N 3000 690 3000 740 {lab=b2}
N 3000 740 3020 740 {lab=b2}
N 2900 390 2900 690 {lab=b2}
N 2900 690 3000 690 {lab=b2}
C {lab_wire.sym} 2940 690 0 0 {name=l74 sig_type=std_logic lab=b2}
T {seg 2 replica,
two unit fingers} 2990 800 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet3_01v8.sym} 3240 740 0 0 {name=M218 L=0.15 W=0.5 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 3260 770 0 0 {name=l75 lab=vss global=false}
N 3220 740 3200 740 {lab=off2}
C {lab_pin.sym} 3200 740 0 0 {name=l76 sig_type=std_logic lab=off2}
N 3260 710 3260 690 {lab=b2}
N 3260 690 3060 690 {lab=b2}
T {seg 2 bias off} 3200 800 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet3_01v8.sym} 3440 520 0 0 {name=M210 L=0.15 W=1 nf=1 body=vdd mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 3460 490 0 0 {name=l77 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8.sym} 3440 620 0 0 {name=M211 L=0.15 W=0.5 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 3460 650 0 0 {name=l78 lab=vss global=false}
N 3420 520 3420 570 {lab=seg_on2}
N 3420 570 3420 620 {lab=seg_on2}
N 3420 570 3380 570 {lab=seg_on2}
C {lab_pin.sym} 3380 570 0 0 {name=l79 sig_type=std_logic lab=seg_on2}
N 3460 550 3460 570 {lab=off2}
N 3460 570 3460 590 {lab=off2}
T {seg 2 control inverter} 3390 430 0 0 0.2 0.2 {layer=8}
N 3460 570 3660 570 {lab=off2}
C {lab_wire.sym} 3540 570 0 0 {name=l80 sig_type=std_logic lab=off2}
C {sky130_fd_pr/pfet3_01v8.sym} 3680 520 0 0 {name=M212 L=0.15 W=2 nf=1 body=vdd mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 3700 490 0 0 {name=l81 lab=vdd global=false}
C {sky130_fd_pr/nfet3_01v8.sym} 3680 620 0 0 {name=M213 L=0.15 W=1 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 3660 520 3660 570 {lab=off2}
N 3660 570 3660 620 {lab=off2}
N 3700 550 3700 570 {lab=cg2}
N 3700 570 3700 590 {lab=cg2}
N 3700 650 3700 670 {lab=vpark}
C {lab_pin.sym} 3700 670 0 1 {name=l82 sig_type=std_logic lab=vpark}
T {seg 2 cascode gate to vdd} 3630 430 0 0 0.2 0.2 {layer=8}
T {seg 2 cascode gate
to vpark} 3640 700 0 0 0.2 0.2 {layer=8}
N 3700 570 3860 570 {lab=cg2}
N 3860 570 3980 570 {lab=cg2}
C {lab_pin.sym} 3980 570 0 1 {name=l83 sig_type=std_logic lab=cg2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3860 600 0 0 {name=C21 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/gnd.sym} 3860 630 0 0 {name=l84 lab=vss global=false}
T {seg 2 cascode gate
RF ground} 3820 680 0 0 0.2 0.2 {layer=8}
