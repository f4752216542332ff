v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
power_stage    stacked class-AB pair
------------------------------------------------------------} -100 -480 0 0 0.4 0.4 {}
C {ipin.sym} -100 60 0 0 {name=p1 lab=p}
C {ipin.sym} -100 -160 0 0 {name=p2 lab=stack_on}
C {opin.sym} 1260 -240 0 0 {name=p3 lab=out}
C {iopin.sym} -100 260 2 0 {name=p4 lab=vss}
N -100 260 -60 260 {lab=vss}
C {devices/gnd.sym} -60 260 0 0 {name=l1 lab=vss global=false}
N -100 -160 -30 -160 {lab=stack_on}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -160 3 0 {name=R1 L=3.5 mult=1 model=res_high_po_0p35 spiceprefix=X}
N 0 -140 0 -120 {lab=vss}
C {devices/gnd.sym} 0 -120 0 0 {name=l2 lab=vss global=false}
T {4.4 kohm, isolates
the logic output} -120 -100 0 0 0.2 0.2 {layer=8}
N 30 -160 120 -160 {lab=sg}
N 120 -160 380 -160 {lab=sg}
C {devices/lab_wire.sym} 320 -160 0 0 {name=l3 sig_type=std_logic lab=sg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -130 0 0 {name=C1 W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/gnd.sym} 120 -100 0 0 {name=l4 lab=vss global=false}
T {1.8 pF from the
stack gate to vss} 80 -60 0 0 0.2 0.2 {layer=8}
T {sg swings 0.26 of the drain swing at 8 dBm out
in mode 6, 0.24 at ss_hot and 0.27 at ff_cold
(fundamentals from the drive bench at each corner, drawn stage)} -60 -320 0 0 0.2 0.2 {layer=8}
N 420 -240 620 -240 {lab=out}
N 620 -240 820 -240 {lab=out}
N 820 -240 1020 -240 {lab=out}
N 1020 -240 1260 -240 {lab=out}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -160 0 0 {name=M2a L=0.15 W=480 nf=120 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 420 -190 420 -240 {lab=out}
N 420 -130 420 -60 {lab=mid}
C {sky130_fd_pr/nfet3_01v8.sym} 600 -160 0 0 {name=M2b L=0.15 W=480 nf=120 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 620 -190 620 -240 {lab=out}
N 620 -130 620 -60 {lab=mid}
C {devices/lab_pin.sym} 540 -160 0 0 {name=l6 sig_type=std_logic lab=sg}
N 540 -160 580 -160 {lab=sg}
C {sky130_fd_pr/nfet3_01v8.sym} 800 -160 0 0 {name=M2c L=0.15 W=480 nf=120 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 820 -190 820 -240 {lab=out}
N 820 -130 820 -60 {lab=mid}
C {devices/lab_pin.sym} 740 -160 0 0 {name=l7 sig_type=std_logic lab=sg}
N 740 -160 780 -160 {lab=sg}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -160 0 0 {name=M2d L=0.15 W=480 nf=120 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 1020 -190 1020 -240 {lab=out}
N 1020 -130 1020 -60 {lab=mid}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l8 sig_type=std_logic lab=sg}
N 940 -160 980 -160 {lab=sg}
T {top, 4 rows of 120 fingers of 4 um, twice the bottom;
4 um fingers put each row's strips over its bottom row's,
so mid is one metal1 link a finger pair (layout/power_stage.tcl).
mid swings 0.42 of the drain at 8 dBm out
(drive bench at tt, ss_hot and ff_cold, drawn stage)} 420 -380 0 0 0.2 0.2 {layer=8}
N 420 -60 620 -60 {lab=mid}
N 620 -60 820 -60 {lab=mid}
N 820 -60 1020 -60 {lab=mid}
C {devices/lab_wire.sym} 720 -60 0 0 {name=l10 sig_type=std_logic lab=mid}
N -100 60 380 60 {lab=p}
C {sky130_fd_pr/nfet3_01v8.sym} 400 60 0 0 {name=M1a L=0.15 W=240 nf=120 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 420 30 420 -60 {lab=mid}
C {devices/gnd.sym} 420 90 0 0 {name=l12 lab=vss global=false}
N 340 60 340 160 {lab=p}
N 340 160 940 160 {lab=p}
N 540 160 540 60 {lab=p}
N 540 60 580 60 {lab=p}
C {sky130_fd_pr/nfet3_01v8.sym} 600 60 0 0 {name=M1b L=0.15 W=240 nf=120 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 620 30 620 -60 {lab=mid}
C {devices/gnd.sym} 620 90 0 0 {name=l13 lab=vss global=false}
N 740 160 740 60 {lab=p}
N 740 60 780 60 {lab=p}
C {sky130_fd_pr/nfet3_01v8.sym} 800 60 0 0 {name=M1c L=0.15 W=240 nf=120 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 820 30 820 -60 {lab=mid}
C {devices/gnd.sym} 820 90 0 0 {name=l14 lab=vss global=false}
N 940 160 940 60 {lab=p}
N 940 60 980 60 {lab=p}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 60 0 0 {name=M1d L=0.15 W=240 nf=120 body=vss mult=1 model=nfet_01v8 spiceprefix=X}
N 1020 30 1020 -60 {lab=mid}
C {devices/gnd.sym} 1020 90 0 0 {name=l15 lab=vss global=false}
T {bottom, 4 rows of 120 fingers of 2 um,
10.9 mA class-AB bias at tt (model bench,
whole circuit in code 111, drawn stage)} 440 200 0 0 0.2 0.2 {layer=8}
T {wiring and its capacitance: layout/power_stage.tcl,
simulated from its extraction} 1060 -40 0 0 0.2 0.2 {layer=8}
