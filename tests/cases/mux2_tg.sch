v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
knit_drives="X1: wn=0.42 wp=0.42"
knit_kind="mux"
}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p_A0 lab=A0}
C {devices/ipin.sym} -400 -260 0 0 {name=p_A1 lab=A1}
C {devices/ipin.sym} -400 -220 0 0 {name=p_S lab=S}
C {devices/opin.sym} 400 -180 0 0 {name=p_Y lab=Y}
C {devices/iopin.sym} 500 -140 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} 500 -100 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 500 -60 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 500 -20 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNs L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l_MNs_0 lab=SB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_MNs_1 lab=S}
C {devices/lab_pin.sym} 20 130 0 0 {name=l_MNs_2 lab=VGND}
C {devices/lab_pin.sym} 20 100 0 0 {name=l_MNs_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 100 0 0 {name=MPs L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l_MPs_0 lab=VPWR}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MPs_1 lab=S}
C {devices/lab_pin.sym} 220 130 0 0 {name=l_MPs_2 lab=SB}
C {devices/lab_pin.sym} 220 100 0 0 {name=l_MPs_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN0 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l_MN0_0 lab=Y}
C {devices/lab_pin.sym} 380 100 0 0 {name=l_MN0_1 lab=SB}
C {devices/lab_pin.sym} 420 130 0 0 {name=l_MN0_2 lab=A0}
C {devices/lab_pin.sym} 420 100 0 0 {name=l_MN0_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 100 0 0 {name=MP0 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l_MP0_0 lab=A0}
C {devices/lab_pin.sym} 580 100 0 0 {name=l_MP0_1 lab=S}
C {devices/lab_pin.sym} 620 130 0 0 {name=l_MP0_2 lab=Y}
C {devices/lab_pin.sym} 620 100 0 0 {name=l_MP0_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN1 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l_MN1_0 lab=Y}
C {devices/lab_pin.sym} 780 100 0 0 {name=l_MN1_1 lab=S}
C {devices/lab_pin.sym} 820 130 0 0 {name=l_MN1_2 lab=A1}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_MN1_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 100 0 0 {name=MP1 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l_MP1_0 lab=A1}
C {devices/lab_pin.sym} 980 100 0 0 {name=l_MP1_1 lab=SB}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l_MP1_2 lab=Y}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l_MP1_3 lab=VPB}
