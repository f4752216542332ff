v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_match    choke and L-section to rf_out} -40 -200 0 0 0.6 0.6 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=out}
C {opin.sym} -200 -70 0 0 {name=p2 lab=rf_out}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=vdd_pa}
C {iopin.sym} -200 -10 0 0 {name=p4 lab=vss}
C {devices/ind.sym} 120 60 0 0 {name=L1 value=2.6n m=1}
C {lab_pin.sym} 120 30 0 0 {name=lL1_a sig_type=std_logic lab=out}
C {lab_pin.sym} 120 90 0 0 {name=lL1_b sig_type=std_logic lab=n1}
T {off-core choke, resonates the drain at 2.44 GHz} 60 110 0 0 0.2 0.2 {layer=8}
C {devices/res.sym} 460 60 0 0 {name=R1 value=3.99 m=1}
C {lab_pin.sym} 460 30 0 0 {name=lR1_a sig_type=std_logic lab=n1}
C {lab_pin.sym} 460 90 0 0 {name=lR1_b sig_type=std_logic lab=vdd_pa}
T {choke loss, Q = 10} 400 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 60 0 0 {name=C1 W=36.3 L=36.3 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=lC1_a sig_type=std_logic lab=out}
C {lab_pin.sym} 800 90 0 0 {name=lC1_b sig_type=std_logic lab=rf_out}
T {2.64 pF series arm, 50 to 28 ohm} 740 110 0 0 0.2 0.2 {layer=8}
C {devices/ind.sym} 1140 60 0 0 {name=L2 value=3.9n m=1}
C {lab_pin.sym} 1140 30 0 0 {name=lL2_a sig_type=std_logic lab=rf_out}
C {lab_pin.sym} 1140 90 0 0 {name=lL2_b sig_type=std_logic lab=n2}
T {off-core shunt arm, also the DC path of rf_out} 1080 110 0 0 0.2 0.2 {layer=8}
C {devices/res.sym} 1480 60 0 0 {name=R2 value=5.98 m=1}
C {lab_pin.sym} 1480 30 0 0 {name=lR2_a sig_type=std_logic lab=n2}
C {lab_pin.sym} 1480 90 0 0 {name=lR2_b sig_type=std_logic lab=vss}
T {shunt coil loss, Q = 10} 1420 110 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 120 320 0 0 {name=Cw1 value=60f m=1}
C {lab_pin.sym} 120 290 0 0 {name=lCw1_a sig_type=std_logic lab=out}
C {lab_pin.sym} 120 350 0 0 {name=lCw1_b sig_type=std_logic lab=vss}
T {wire load estimate} 60 370 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 460 320 0 0 {name=Cw2 value=20f m=1}
C {lab_pin.sym} 460 290 0 0 {name=lCw2_a sig_type=std_logic lab=rf_out}
C {lab_pin.sym} 460 350 0 0 {name=lCw2_b sig_type=std_logic lab=vss}
T {wire load estimate} 400 370 0 0 0.2 0.2 {layer=8}
