v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias_gen    switched mirror bias
------------------------------------------------------------} -160 -480 0 0 0.4 0.4 {}
C {ipin.sym} -160 -80 0 0 {name=p1 lab=iref}
C {ipin.sym} -160 0 0 0 {name=p2 lab=en}
C {ipin.sym} -160 200 0 0 {name=p3 lab=en_b}
C {opin.sym} 620 0 0 0 {name=p4 lab=pb_drv}
C {opin.sym} 880 0 0 0 {name=p5 lab=vb_ps}
C {opin.sym} 1460 0 0 0 {name=p6 lab=vpark}
C {iopin.sym} -160 -300 2 0 {name=p7 lab=vdd}
C {iopin.sym} -160 320 2 0 {name=p8 lab=vss}
N -160 -300 -120 -300 {lab=vdd}
C {devices/vdd.sym} -120 -300 0 0 {name=l1 lab=vdd global=false}
N -160 320 -120 320 {lab=vss}
C {devices/gnd.sym} -120 320 0 0 {name=l2 lab=vss global=false}
N -160 -80 220 -80 {lab=iref}
N 220 -80 220 -30 {lab=iref}
N -160 0 180 0 {lab=en}
C {sky130_fd_pr/nfet3_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=20 nf=10 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
T {reference switch, 20 um
so it passes 20 uA at ss_cold} 240 40 0 0 0.2 0.2 {layer=8}
N 220 30 220 110 {lab=nref}
N 220 110 220 140 {lab=nref}
N 220 140 220 170 {lab=nref}
C {lab_wire.sym} 220 80 3 0 {name=l3 sig_type=std_logic lab=nref}
N 220 110 300 110 {lab=nref}
N 300 110 300 200 {lab=nref}
C {sky130_fd_pr/nfet3_01v8.sym} 240 200 0 1 {name=M2 L=1 W=8 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 220 230 0 0 {name=l4 lab=vss global=false}
T {reference diode, 20 uA} 160 260 0 0 0.2 0.2 {layer=8}
N 260 200 300 200 {lab=nref}
N 300 200 440 200 {lab=nref}
C {sky130_fd_pr/nfet3_01v8.sym} 460 200 0 0 {name=M3 L=1 W=8 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 480 230 0 0 {name=l5 lab=vss global=false}
T {1:1 into the pmos mirror} 420 260 0 0 0.2 0.2 {layer=8}
N -160 200 20 200 {lab=en_b}
C {sky130_fd_pr/nfet3_01v8.sym} 40 200 0 0 {name=M11 L=0.15 W=1 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 60 170 60 140 {lab=nref}
N 60 140 220 140 {lab=nref}
C {devices/gnd.sym} 60 230 0 0 {name=l6 lab=vss global=false}
T {sleep pull-down} 0 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet3_01v8.sym} 500 -200 0 1 {name=M4 L=1 W=4 nf=1 body=vdd mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 480 -230 0 0 {name=l7 lab=vdd global=false}
T {pmos diode, 20 uA, also
the driver segment mirrors} 420 -320 0 0 0.2 0.2 {layer=8}
N 480 -170 480 -140 {lab=pb_drv}
N 480 -140 480 -110 {lab=pb_drv}
N 480 -110 480 0 {lab=pb_drv}
N 480 0 480 170 {lab=pb_drv}
N 480 -110 560 -110 {lab=pb_drv}
N 560 -110 560 -200 {lab=pb_drv}
N 520 -200 560 -200 {lab=pb_drv}
N 560 -200 700 -200 {lab=pb_drv}
C {sky130_fd_pr/pfet3_01v8.sym} 280 -200 0 0 {name=M12 L=0.15 W=1 nf=1 body=vdd mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 300 -230 0 0 {name=l8 lab=vdd global=false}
C {lab_pin.sym} 220 -200 0 0 {name=l9 sig_type=std_logic lab=en}
N 220 -200 260 -200 {lab=en}
N 300 -170 300 -140 {lab=pb_drv}
N 300 -140 480 -140 {lab=pb_drv}
T {sleep pull-up} 240 -320 0 0 0.2 0.2 {layer=8}
N 480 0 560 0 {lab=pb_drv}
N 560 0 620 0 {lab=pb_drv}
C {devices/capa.sym} 560 30 0 0 {name=Cw3 value=20f m=1}
C {devices/gnd.sym} 560 60 0 0 {name=l10 lab=vss global=false}
T {wire load estimate,
runs to the driver array} 520 80 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet3_01v8.sym} 720 -200 0 0 {name=M6 L=1 W=18 nf=1 body=vdd mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 740 -230 0 0 {name=l11 lab=vdd global=false}
T {power replica feed, about 80 uA at tt} 680 -320 0 0 0.2 0.2 {layer=8}
N 740 -170 740 0 {lab=vb_ps}
N 740 0 740 110 {lab=vb_ps}
N 740 110 740 140 {lab=vb_ps}
N 740 140 740 170 {lab=vb_ps}
N 740 110 680 110 {lab=vb_ps}
N 680 110 680 200 {lab=vb_ps}
N 680 200 700 200 {lab=vb_ps}
C {sky130_fd_pr/nfet3_01v8.sym} 720 200 0 0 {name=M9 L=0.15 W=8 nf=4 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 740 230 0 0 {name=l12 lab=vss global=false}
T {power finger replica,
2 um fingers} 680 260 0 0 0.2 0.2 {layer=8}
N 740 0 820 0 {lab=vb_ps}
N 820 0 880 0 {lab=vb_ps}
C {devices/capa.sym} 820 30 0 0 {name=Cw2 value=10f m=1}
C {devices/gnd.sym} 820 60 0 0 {name=l13 lab=vss global=false}
T {wire load estimate} 780 80 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet3_01v8.sym} 960 200 0 0 {name=M14 L=0.15 W=1 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 200 0 0 {name=l14 sig_type=std_logic lab=en_b}
N 900 200 940 200 {lab=en_b}
N 980 170 980 140 {lab=vb_ps}
N 980 140 740 140 {lab=vb_ps}
C {devices/gnd.sym} 980 230 0 0 {name=l15 lab=vss global=false}
T {sleep pull-down} 920 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 -200 0 0 {name=M7 L=1 W=2 nf=1 body=vdd mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/vdd.sym} 1140 -230 0 0 {name=l16 lab=vdd global=false}
C {lab_pin.sym} 1060 -200 0 0 {name=l17 sig_type=std_logic lab=pb_drv}
N 1060 -200 1100 -200 {lab=pb_drv}
T {10 uA park current} 1080 -320 0 0 0.2 0.2 {layer=8}
N 1140 -170 1140 0 {lab=vpark}
N 1140 0 1140 110 {lab=vpark}
N 1140 110 1140 140 {lab=vpark}
N 1140 140 1140 170 {lab=vpark}
N 1140 110 1080 110 {lab=vpark}
N 1080 110 1080 200 {lab=vpark}
N 1080 200 1100 200 {lab=vpark}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 200 0 0 {name=M10 L=1 W=2 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/gnd.sym} 1140 230 0 0 {name=l18 lab=vss global=false}
T {vpark about 0.8 V} 1080 260 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet3_01v8.sym} 1340 200 0 0 {name=M15 L=0.15 W=1 nf=1 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l19 sig_type=std_logic lab=en_b}
N 1280 200 1320 200 {lab=en_b}
N 1360 170 1360 140 {lab=vpark}
N 1360 140 1140 140 {lab=vpark}
C {devices/gnd.sym} 1360 230 0 0 {name=l20 lab=vss global=false}
T {sleep pull-down} 1300 260 0 0 0.2 0.2 {layer=8}
N 1140 0 1300 0 {lab=vpark}
N 1300 0 1460 0 {lab=vpark}
C {devices/capa.sym} 1300 30 0 0 {name=Cw4 value=20f m=1}
C {devices/gnd.sym} 1300 60 0 0 {name=l30 lab=vss global=false}
T {wire load estimate,
runs to the driver array} 1260 80 0 0 0.2 0.2 {layer=8}
N -120 -300 -80 -300 {lab=vdd}
N -80 -300 -80 -270 {lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -80 -240 0 0 {name=C3 W=40 L=40 MF=6 model=cap_mim_m3_1 spiceprefix=X}
C {devices/gnd.sym} -80 -210 0 0 {name=l31 lab=vss global=false}
T {19 pF vdd decoupling
to vss, for the logic and
the cascode gate drive} -320 -200 0 0 0.2 0.2 {layer=8}
