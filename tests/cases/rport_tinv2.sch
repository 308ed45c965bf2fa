v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
knit_drives="X1: wn=0.42 wp=0.42"
knit_kind="tristate"
}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p_Q lab=Q}
C {devices/ipin.sym} -400 -260 0 0 {name=p_RE0 lab=RE0}
C {devices/ipin.sym} -400 -220 0 0 {name=p_RE0B lab=RE0B}
C {devices/ipin.sym} -400 -180 0 0 {name=p_RE1 lab=RE1}
C {devices/ipin.sym} -400 -140 0 0 {name=p_RE1B lab=RE1B}
C {devices/opin.sym} 400 -100 0 0 {name=p_RBL0 lab=RBL0}
C {devices/opin.sym} 400 -60 0 0 {name=p_RBL1 lab=RBL1}
C {devices/iopin.sym} 500 -20 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} 500 20 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 500 60 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 500 100 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNr0a L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l_MNr0a_0 lab=nr0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_MNr0a_1 lab=Q}
C {devices/lab_pin.sym} 20 130 0 0 {name=l_MNr0a_2 lab=VGND}
C {devices/lab_pin.sym} 20 100 0 0 {name=l_MNr0a_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNr0e L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l_MNr0e_0 lab=RBL0}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MNr0e_1 lab=RE0}
C {devices/lab_pin.sym} 220 130 0 0 {name=l_MNr0e_2 lab=nr0}
C {devices/lab_pin.sym} 220 100 0 0 {name=l_MNr0e_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 100 0 0 {name=MPr0a L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l_MPr0a_0 lab=VPWR}
C {devices/lab_pin.sym} 380 100 0 0 {name=l_MPr0a_1 lab=Q}
C {devices/lab_pin.sym} 420 130 0 0 {name=l_MPr0a_2 lab=pr0}
C {devices/lab_pin.sym} 420 100 0 0 {name=l_MPr0a_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 100 0 0 {name=MPr0e L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l_MPr0e_0 lab=pr0}
C {devices/lab_pin.sym} 580 100 0 0 {name=l_MPr0e_1 lab=RE0B}
C {devices/lab_pin.sym} 620 130 0 0 {name=l_MPr0e_2 lab=RBL0}
C {devices/lab_pin.sym} 620 100 0 0 {name=l_MPr0e_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MNr1a L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l_MNr1a_0 lab=nr1}
C {devices/lab_pin.sym} 780 100 0 0 {name=l_MNr1a_1 lab=Q}
C {devices/lab_pin.sym} 820 130 0 0 {name=l_MNr1a_2 lab=VGND}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_MNr1a_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNr1e L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l_MNr1e_0 lab=RBL1}
C {devices/lab_pin.sym} 980 100 0 0 {name=l_MNr1e_1 lab=RE1}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l_MNr1e_2 lab=nr1}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l_MNr1e_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 100 0 0 {name=MPr1a L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l_MPr1a_0 lab=VPWR}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l_MPr1a_1 lab=Q}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l_MPr1a_2 lab=pr1}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l_MPr1a_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 100 0 0 {name=MPr1e L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l_MPr1e_0 lab=pr1}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l_MPr1e_1 lab=RE1B}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l_MPr1e_2 lab=RBL1}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l_MPr1e_3 lab=VPB}
