v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input_match    50 ohm to driver gate step-up} -40 -200 0 0 0.6 0.6 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=rf_in}
C {opin.sym} -200 -70 0 0 {name=p2 lab=g}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=vss}
C {devices/ind.sym} 120 60 0 0 {name=L1 value=5.65n m=1}
C {lab_pin.sym} 120 30 0 0 {name=l1 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 120 90 0 0 {name=l2 sig_type=std_logic lab=n1}
T {off-core coil, series arm of the L-match} 60 110 0 0 0.2 0.2 {layer=8}
C {devices/res.sym} 460 60 0 0 {name=R1 value=8.66 m=1}
C {lab_pin.sym} 460 30 0 0 {name=l3 sig_type=std_logic lab=n1}
C {lab_pin.sym} 460 90 0 0 {name=l4 sig_type=std_logic lab=g}
T {coil loss, Q = 10 at 2.44 GHz} 400 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 60 0 0 {name=C1 W=14.8 L=14.8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l5 sig_type=std_logic lab=g}
C {lab_pin.sym} 800 90 0 0 {name=l6 sig_type=std_logic lab=vss}
T {0.44 pF, shunt arm with the array input} 740 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_5p73.sym} 1140 60 0 0 {name=R2 L=2.25 mult=1 model=res_high_po_5p73 spiceprefix=X}
C {lab_pin.sym} 1140 30 0 0 {name=l7 sig_type=std_logic lab=g}
C {lab_pin.sym} 1140 90 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 60 0 1 {name=l9 sig_type=std_logic lab=vss}
T {200 ohm, sets the real part and damps below band} 1080 110 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 1480 60 0 0 {name=Cw1 value=15f m=1}
C {lab_pin.sym} 1480 30 0 0 {name=l10 sig_type=std_logic lab=g}
C {lab_pin.sym} 1480 90 0 0 {name=l11 sig_type=std_logic lab=vss}
T {wire load estimate} 1420 110 0 0 0.2 0.2 {layer=8}
