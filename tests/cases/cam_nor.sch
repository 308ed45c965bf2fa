v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
knit_drives="X1: wn=0.42 wp=0.42"
knit_kind="latch"
}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -300 0 0 {name=p_WL lab=WL}
C {devices/ipin.sym} -400 -260 0 0 {name=p_SL lab=SL}
C {devices/ipin.sym} -400 -220 0 0 {name=p_SLB lab=SLB}
C {devices/opin.sym} 400 -180 0 0 {name=p_ML lab=ML}
C {devices/iopin.sym} 500 -140 0 0 {name=p_BL lab=BL}
C {devices/iopin.sym} 500 -100 0 0 {name=p_BLB lab=BLB}
C {devices/iopin.sym} 500 -60 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} 500 -20 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 500 20 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 500 60 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNa L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l_MNa_0 lab=Q}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_MNa_1 lab=QB}
C {devices/lab_pin.sym} 20 130 0 0 {name=l_MNa_2 lab=VGND}
C {devices/lab_pin.sym} 20 100 0 0 {name=l_MNa_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 100 0 0 {name=MPa L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l_MPa_0 lab=VPWR}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MPa_1 lab=QB}
C {devices/lab_pin.sym} 220 130 0 0 {name=l_MPa_2 lab=Q}
C {devices/lab_pin.sym} 220 100 0 0 {name=l_MPa_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNb L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l_MNb_0 lab=QB}
C {devices/lab_pin.sym} 380 100 0 0 {name=l_MNb_1 lab=Q}
C {devices/lab_pin.sym} 420 130 0 0 {name=l_MNb_2 lab=VGND}
C {devices/lab_pin.sym} 420 100 0 0 {name=l_MNb_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 100 0 0 {name=MPb L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l_MPb_0 lab=VPWR}
C {devices/lab_pin.sym} 580 100 0 0 {name=l_MPb_1 lab=Q}
C {devices/lab_pin.sym} 620 130 0 0 {name=l_MPb_2 lab=QB}
C {devices/lab_pin.sym} 620 100 0 0 {name=l_MPb_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MNw0 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l_MNw0_0 lab=Q}
C {devices/lab_pin.sym} 780 100 0 0 {name=l_MNw0_1 lab=WL}
C {devices/lab_pin.sym} 820 130 0 0 {name=l_MNw0_2 lab=BL}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_MNw0_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNw1 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l_MNw1_0 lab=QB}
C {devices/lab_pin.sym} 980 100 0 0 {name=l_MNw1_1 lab=WL}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l_MNw1_2 lab=BLB}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l_MNw1_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNc0 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l_MNc0_0 lab=ML}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l_MNc0_1 lab=SL}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l_MNc0_2 lab=m0}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l_MNc0_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MNc1 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l_MNc1_0 lab=m0}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l_MNc1_1 lab=QB}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l_MNc1_2 lab=VGND}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l_MNc1_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNc2 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l_MNc2_0 lab=ML}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_MNc2_1 lab=SLB}
C {devices/lab_pin.sym} 20 430 0 0 {name=l_MNc2_2 lab=m1}
C {devices/lab_pin.sym} 20 400 0 0 {name=l_MNc2_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNc3 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l_MNc3_0 lab=m1}
C {devices/lab_pin.sym} 180 400 0 0 {name=l_MNc3_1 lab=Q}
C {devices/lab_pin.sym} 220 430 0 0 {name=l_MNc3_2 lab=VGND}
C {devices/lab_pin.sym} 220 400 0 0 {name=l_MNc3_3 lab=VNB}
