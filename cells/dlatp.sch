v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
knit_drives="X1: wn=0.42 wp=0.55"
knit_kind="latch"
}
V {}
S {}
E {}
T {positive D latch: clocked-inverter input, storage mb/m, output buffer} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p_D lab=D}
C {devices/ipin.sym} -400 -260 0 0 {name=p_GATE lab=GATE}
C {devices/opin.sym} 400 -300 0 0 {name=p_Q lab=Q}
C {devices/iopin.sym} 500 -260 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} 500 -220 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 500 -180 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 500 -140 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP1 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MP1_0 lab=gn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MP1_1 lab=GATE}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MP1_2 lab=VPWR}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MP1_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN1 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l_MN1_0 lab=gn}
C {devices/lab_pin.sym} 180 400 0 0 {name=l_MN1_1 lab=GATE}
C {devices/lab_pin.sym} 220 430 0 0 {name=l_MN1_2 lab=VGND}
C {devices/lab_pin.sym} 220 400 0 0 {name=l_MN1_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MP2 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l_MP2_0 lab=ip}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_MP2_1 lab=D}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l_MP2_2 lab=VPWR}
C {devices/lab_pin.sym} 420 0 0 0 {name=l_MP2_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MP3 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_MP3_0 lab=mb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MP3_1 lab=gn}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_MP3_2 lab=ip}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_MP3_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN2 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l_MN2_0 lab=mb}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_MN2_1 lab=GATE}
C {devices/lab_pin.sym} 820 430 0 0 {name=l_MN2_2 lab=in}
C {devices/lab_pin.sym} 820 400 0 0 {name=l_MN2_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MN3 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l_MN3_0 lab=in}
C {devices/lab_pin.sym} 980 400 0 0 {name=l_MN3_1 lab=D}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l_MN3_2 lab=VGND}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l_MN3_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=MP4 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l_MP4_0 lab=m}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_MP4_1 lab=mb}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l_MP4_2 lab=VPWR}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l_MP4_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MN4 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l_MN4_0 lab=m}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l_MN4_1 lab=mb}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l_MN4_2 lab=VGND}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l_MN4_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 0 0 0 {name=MP5 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l_MP5_0 lab=fp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_MP5_1 lab=m}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l_MP5_2 lab=VPWR}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l_MP5_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 0 0 0 {name=MP6 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l_MP6_0 lab=mb}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l_MP6_1 lab=GATE}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l_MP6_2 lab=fp}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l_MP6_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MN5 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 0 {name=l_MN5_0 lab=mb}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l_MN5_1 lab=gn}
C {devices/lab_pin.sym} 2020 430 0 0 {name=l_MN5_2 lab=fn}
C {devices/lab_pin.sym} 2020 400 0 0 {name=l_MN5_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MN6 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l_MN6_0 lab=fn}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l_MN6_1 lab=m}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l_MN6_2 lab=VGND}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l_MN6_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 0 0 0 {name=MP7 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l_MP7_0 lab=Q}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l_MP7_1 lab=mb}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l_MP7_2 lab=VPWR}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l_MP7_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MN7 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 370 0 0 {name=l_MN7_0 lab=Q}
C {devices/lab_pin.sym} 2580 400 0 0 {name=l_MN7_1 lab=mb}
C {devices/lab_pin.sym} 2620 430 0 0 {name=l_MN7_2 lab=VGND}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l_MN7_3 lab=VNB}
