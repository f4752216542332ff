v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {power_stage    stacked class-AB pair} -40 -200 0 0 0.6 0.6 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=p}
C {ipin.sym} -200 -70 0 0 {name=p2 lab=stack_on}
C {opin.sym} -200 -40 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -10 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=M1a L=0.15 W=480 nf=240 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 30 0 0 {name=lM1a_d sig_type=std_logic lab=mid}
C {lab_pin.sym} 100 60 0 1 {name=lM1a_g sig_type=std_logic lab=p}
C {lab_pin.sym} 140 90 0 0 {name=lM1a_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 60 0 0 {name=lM1a_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 60 0 0 {name=M1b L=0.15 W=480 nf=240 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 30 0 0 {name=lM1b_d sig_type=std_logic lab=mid}
C {lab_pin.sym} 440 60 0 1 {name=lM1b_g sig_type=std_logic lab=p}
C {lab_pin.sym} 480 90 0 0 {name=lM1b_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 60 0 0 {name=lM1b_b sig_type=std_logic lab=vss}
T {bottom, 2 x 480 um, 2 um fingers, 9 mA class-AB bias} 60 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 120 320 0 0 {name=M2a L=0.15 W=480 nf=240 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 290 0 0 {name=lM2a_d sig_type=std_logic lab=out}
C {lab_pin.sym} 100 320 0 1 {name=lM2a_g sig_type=std_logic lab=sg}
C {lab_pin.sym} 140 350 0 0 {name=lM2a_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 140 320 0 0 {name=lM2a_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 320 0 0 {name=M2b L=0.15 W=480 nf=240 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 290 0 0 {name=lM2b_d sig_type=std_logic lab=out}
C {lab_pin.sym} 440 320 0 1 {name=lM2b_g sig_type=std_logic lab=sg}
C {lab_pin.sym} 480 350 0 0 {name=lM2b_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 480 320 0 0 {name=lM2b_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=M2c L=0.15 W=480 nf=240 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=lM2c_d sig_type=std_logic lab=out}
C {lab_pin.sym} 780 320 0 1 {name=lM2c_g sig_type=std_logic lab=sg}
C {lab_pin.sym} 820 350 0 0 {name=lM2c_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 820 320 0 0 {name=lM2c_b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 320 0 0 {name=M2d L=0.15 W=480 nf=240 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 290 0 0 {name=lM2d_d sig_type=std_logic lab=out}
C {lab_pin.sym} 1120 320 0 1 {name=lM2d_g sig_type=std_logic lab=sg}
C {lab_pin.sym} 1160 350 0 0 {name=lM2d_s sig_type=std_logic lab=mid}
C {lab_pin.sym} 1160 320 0 0 {name=lM2d_b sig_type=std_logic lab=vss}
T {top, 4 x 480 um, twice the bottom so the mid node barely swings} 60 370 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 580 0 0 {name=R1 L=3.5 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 120 550 0 0 {name=lR1_a sig_type=std_logic lab=stack_on}
C {lab_pin.sym} 120 610 0 0 {name=lR1_b sig_type=std_logic lab=sg}
C {lab_pin.sym} 100 580 0 1 {name=lR1_w sig_type=std_logic lab=vss}
T {4.4 kohm, isolates the logic output} 60 630 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 580 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 460 550 0 0 {name=lC1_a sig_type=std_logic lab=sg}
C {lab_pin.sym} 460 610 0 0 {name=lC1_b sig_type=std_logic lab=vss}
T {1.8 pF, stack gate near RF ground} 400 630 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 800 580 0 0 {name=Cw1 value=40f m=1}
C {lab_pin.sym} 800 550 0 0 {name=lCw1_a sig_type=std_logic lab=mid}
C {lab_pin.sym} 800 610 0 0 {name=lCw1_b sig_type=std_logic lab=vss}
T {wire load estimate} 740 630 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 1140 580 0 0 {name=Cw2 value=60f m=1}
C {lab_pin.sym} 1140 550 0 0 {name=lCw2_a sig_type=std_logic lab=out}
C {lab_pin.sym} 1140 610 0 0 {name=lCw2_b sig_type=std_logic lab=vss}
T {wire load estimate} 1080 630 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 1480 580 0 0 {name=Cw3 value=10f m=1}
C {lab_pin.sym} 1480 550 0 0 {name=lCw3_a sig_type=std_logic lab=sg}
C {lab_pin.sym} 1480 610 0 0 {name=lCw3_b sig_type=std_logic lab=vss}
T {wire load estimate} 1420 630 0 0 0.2 0.2 {layer=8}
