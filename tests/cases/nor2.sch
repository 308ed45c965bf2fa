v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
knit_drives="X1: wn=0.42 wp=0.42"
}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p_A lab=A}
C {devices/ipin.sym} -400 -260 0 0 {name=p_B lab=B}
C {devices/opin.sym} 400 -220 0 0 {name=p_Y lab=Y}
C {devices/iopin.sym} 500 -180 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} 500 -140 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 500 -100 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 500 -60 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNa L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l_MNa_0 lab=Y}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_MNa_1 lab=A}
C {devices/lab_pin.sym} 20 130 0 0 {name=l_MNa_2 lab=VGND}
C {devices/lab_pin.sym} 20 100 0 0 {name=l_MNa_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNb L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l_MNb_0 lab=Y}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MNb_1 lab=B}
C {devices/lab_pin.sym} 220 130 0 0 {name=l_MNb_2 lab=VGND}
C {devices/lab_pin.sym} 220 100 0 0 {name=l_MNb_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 100 0 0 {name=MPa L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l_MPa_0 lab=s}
C {devices/lab_pin.sym} 380 100 0 0 {name=l_MPa_1 lab=A}
C {devices/lab_pin.sym} 420 130 0 0 {name=l_MPa_2 lab=Y}
C {devices/lab_pin.sym} 420 100 0 0 {name=l_MPa_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 100 0 0 {name=MPb L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l_MPb_0 lab=VPWR}
C {devices/lab_pin.sym} 580 100 0 0 {name=l_MPb_1 lab=B}
C {devices/lab_pin.sym} 620 130 0 0 {name=l_MPb_2 lab=s}
C {devices/lab_pin.sym} 620 100 0 0 {name=l_MPb_3 lab=VPB}
