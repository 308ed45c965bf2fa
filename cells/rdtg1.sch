v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
knit_drives="X1: wn=0.42 wp=0.55"
knit_kind="tristate"
}
V {}
S {}
E {}
T {1-port transmission-gate read port: RBL = A while RWL, Z otherwise} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p_A lab=A}
C {devices/ipin.sym} -400 -260 0 0 {name=p_RWL lab=RWL}
C {devices/opin.sym} 400 -300 0 0 {name=p_RBL lab=RBL}
C {devices/iopin.sym} 500 -260 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} 500 -220 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 500 -180 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 500 -140 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MP1 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_MP1_0 lab=rwlb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_MP1_1 lab=RWL}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_MP1_2 lab=VPWR}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_MP1_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN1 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l_MN1_0 lab=rwlb}
C {devices/lab_pin.sym} 180 400 0 0 {name=l_MN1_1 lab=RWL}
C {devices/lab_pin.sym} 220 430 0 0 {name=l_MN1_2 lab=VGND}
C {devices/lab_pin.sym} 220 400 0 0 {name=l_MN1_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN2 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l_MN2_0 lab=RBL}
C {devices/lab_pin.sym} 380 400 0 0 {name=l_MN2_1 lab=RWL}
C {devices/lab_pin.sym} 420 430 0 0 {name=l_MN2_2 lab=A}
C {devices/lab_pin.sym} 420 400 0 0 {name=l_MN2_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MP2 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_MP2_0 lab=RBL}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_MP2_1 lab=rwlb}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_MP2_2 lab=A}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_MP2_3 lab=VPB}
