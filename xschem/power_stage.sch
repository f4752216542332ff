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
C {sky130_fd_pr/nfet_01v8.sym} 120 60 0 0 {name=M1 L=0.15 W=480 nf=240 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 30 0 0 {name=l1 sig_type=std_logic lab=mid}
C {lab_pin.sym} 100 60 0 1 {name=l2 sig_type=std_logic lab=p}
C {lab_pin.sym} 140 90 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 60 0 0 {name=l4 sig_type=std_logic lab=vss}
T {2 um fingers, 8 mA class-AB bias at 18 uA/um} 60 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 460 60 0 0 {name=M2 L=0.15 W=720 nf=360 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 30 0 0 {name=l5 sig_type=std_logic lab=out}
C {lab_pin.sym} 440 60 0 1 {name=l6 sig_type=std_logic lab=sg}
C {lab_pin.sym} 480 90 0 0 {name=l7 sig_type=std_logic lab=mid}
C {lab_pin.sym} 480 60 0 0 {name=l8 sig_type=std_logic lab=vss}
T {1.5x M1, keeps the mid node above the knee} 400 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 60 0 0 {name=R1 L=3.5 mult=1 model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 800 30 0 0 {name=l9 sig_type=std_logic lab=stack_on}
C {lab_pin.sym} 800 90 0 0 {name=l10 sig_type=std_logic lab=sg}
C {lab_pin.sym} 780 60 0 1 {name=l11 sig_type=std_logic lab=vss}
T {4.4 kohm, isolates the logic output} 740 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 60 0 0 {name=C1 W=15 L=15 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1140 30 0 0 {name=l12 sig_type=std_logic lab=sg}
C {lab_pin.sym} 1140 90 0 0 {name=l13 sig_type=std_logic lab=vss}
T {0.45 pF, finite so the gate follows the drain} 1080 110 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 1480 60 0 0 {name=Cw1 value=20f m=1}
C {lab_pin.sym} 1480 30 0 0 {name=l14 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1480 90 0 0 {name=l15 sig_type=std_logic lab=vss}
T {wire load estimate} 1420 110 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 120 320 0 0 {name=Cw2 value=30f m=1}
C {lab_pin.sym} 120 290 0 0 {name=l16 sig_type=std_logic lab=out}
C {lab_pin.sym} 120 350 0 0 {name=l17 sig_type=std_logic lab=vss}
T {wire load estimate} 60 370 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 460 320 0 0 {name=Cw3 value=10f m=1}
C {lab_pin.sym} 460 290 0 0 {name=l18 sig_type=std_logic lab=sg}
C {lab_pin.sym} 460 350 0 0 {name=l19 sig_type=std_logic lab=vss}
T {wire load estimate} 400 370 0 0 0.2 0.2 {layer=8}
