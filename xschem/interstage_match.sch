v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {interstage_match    driver load and power stage gate feed} -40 -200 0 0 0.6 0.6 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=d}
C {opin.sym} -200 -70 0 0 {name=p2 lab=p}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=vdd_drv}
C {ipin.sym} -200 -10 0 0 {name=p4 lab=vb_ps}
C {iopin.sym} -200 20 0 0 {name=p5 lab=vss}
C {devices/ind.sym} 120 60 0 0 {name=L1 value=3.1n m=1}
C {lab_pin.sym} 120 30 0 0 {name=lL1_a sig_type=std_logic lab=d}
C {lab_pin.sym} 120 90 0 0 {name=lL1_b sig_type=std_logic lab=n1}
T {off-core driver load coil, tuned with the power stage gate} 60 110 0 0 0.2 0.2 {layer=8}
C {devices/res.sym} 460 60 0 0 {name=R1 value=4.75 m=1}
C {lab_pin.sym} 460 30 0 0 {name=lR1_a sig_type=std_logic lab=n1}
C {lab_pin.sym} 460 90 0 0 {name=lR1_b sig_type=std_logic lab=vdd_drv}
T {coil loss, Q = 10 at 2.44 GHz} 400 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 800 60 0 0 {name=R2 L=1.2 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=lR2_a sig_type=std_logic lab=d}
C {lab_pin.sym} 800 90 0 0 {name=lR2_b sig_type=std_logic lab=vdd_drv}
C {lab_pin.sym} 780 60 0 1 {name=lR2_w sig_type=std_logic lab=vss}
T {140 ohm damping, flattens the steps and holds mu} 740 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 60 0 0 {name=C1 W=40 L=40 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1140 30 0 0 {name=lC1_a sig_type=std_logic lab=p}
C {lab_pin.sym} 1140 90 0 0 {name=lC1_b sig_type=std_logic lab=d}
T {6.4 pF, about 3x the power stage input} 1080 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_1p41.sym} 1480 60 0 0 {name=R3 L=7.5 mult=1 model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=lR3_a sig_type=std_logic lab=vb_ps}
C {lab_pin.sym} 1480 90 0 0 {name=lR3_b sig_type=std_logic lab=p}
C {lab_pin.sym} 1460 60 0 1 {name=lR3_w sig_type=std_logic lab=vss}
T {2 kohm gate feed} 1420 110 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 120 320 0 0 {name=Cw1 value=30f m=1}
C {lab_pin.sym} 120 290 0 0 {name=lCw1_a sig_type=std_logic lab=d}
C {lab_pin.sym} 120 350 0 0 {name=lCw1_b sig_type=std_logic lab=vss}
T {wire load estimate} 60 370 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 460 320 0 0 {name=Cw2 value=40f m=1}
C {lab_pin.sym} 460 290 0 0 {name=lCw2_a sig_type=std_logic lab=p}
C {lab_pin.sym} 460 350 0 0 {name=lCw2_b sig_type=std_logic lab=vss}
T {wire load estimate} 400 370 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=C2 W=31.6 L=31.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=lC2_a sig_type=std_logic lab=vb_ps}
C {lab_pin.sym} 800 350 0 0 {name=lC2_b sig_type=std_logic lab=vss}
T {2 pF, keeps RF off the power replica} 740 370 0 0 0.2 0.2 {layer=8}
