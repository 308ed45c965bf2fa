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
C {devices/ipin.sym} -400 -220 0 0 {name=p_A2 lab=A2}
C {devices/ipin.sym} -400 -180 0 0 {name=p_A3 lab=A3}
C {devices/ipin.sym} -400 -140 0 0 {name=p_S0 lab=S0}
C {devices/ipin.sym} -400 -100 0 0 {name=p_S1 lab=S1}
C {devices/opin.sym} 400 -60 0 0 {name=p_Y lab=Y}
C {devices/iopin.sym} 500 -20 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} 500 20 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 500 60 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 500 100 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNs0 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l_MNs0_0 lab=S0B}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_MNs0_1 lab=S0}
C {devices/lab_pin.sym} 20 130 0 0 {name=l_MNs0_2 lab=VGND}
C {devices/lab_pin.sym} 20 100 0 0 {name=l_MNs0_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 100 0 0 {name=MPs0 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l_MPs0_0 lab=VPWR}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MPs0_1 lab=S0}
C {devices/lab_pin.sym} 220 130 0 0 {name=l_MPs0_2 lab=S0B}
C {devices/lab_pin.sym} 220 100 0 0 {name=l_MPs0_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNs1 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l_MNs1_0 lab=S1B}
C {devices/lab_pin.sym} 380 100 0 0 {name=l_MNs1_1 lab=S1}
C {devices/lab_pin.sym} 420 130 0 0 {name=l_MNs1_2 lab=VGND}
C {devices/lab_pin.sym} 420 100 0 0 {name=l_MNs1_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 100 0 0 {name=MPs1 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l_MPs1_0 lab=VPWR}
C {devices/lab_pin.sym} 580 100 0 0 {name=l_MPs1_1 lab=S1}
C {devices/lab_pin.sym} 620 130 0 0 {name=l_MPs1_2 lab=S1B}
C {devices/lab_pin.sym} 620 100 0 0 {name=l_MPs1_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN0 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l_MN0_0 lab=Y01}
C {devices/lab_pin.sym} 780 100 0 0 {name=l_MN0_1 lab=S0B}
C {devices/lab_pin.sym} 820 130 0 0 {name=l_MN0_2 lab=A0}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_MN0_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 100 0 0 {name=MP0 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l_MP0_0 lab=A0}
C {devices/lab_pin.sym} 980 100 0 0 {name=l_MP0_1 lab=S0}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l_MP0_2 lab=Y01}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l_MP0_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN1 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l_MN1_0 lab=Y01}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l_MN1_1 lab=S0}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l_MN1_2 lab=A1}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l_MN1_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 100 0 0 {name=MP1 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l_MP1_0 lab=A1}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l_MP1_1 lab=S0B}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l_MP1_2 lab=Y01}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l_MP1_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN2 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l_MN2_0 lab=Y23}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_MN2_1 lab=S0B}
C {devices/lab_pin.sym} 20 430 0 0 {name=l_MN2_2 lab=A2}
C {devices/lab_pin.sym} 20 400 0 0 {name=l_MN2_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 400 0 0 {name=MP2 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l_MP2_0 lab=A2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l_MP2_1 lab=S0}
C {devices/lab_pin.sym} 220 430 0 0 {name=l_MP2_2 lab=Y23}
C {devices/lab_pin.sym} 220 400 0 0 {name=l_MP2_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MN3 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l_MN3_0 lab=Y23}
C {devices/lab_pin.sym} 380 400 0 0 {name=l_MN3_1 lab=S0}
C {devices/lab_pin.sym} 420 430 0 0 {name=l_MN3_2 lab=A3}
C {devices/lab_pin.sym} 420 400 0 0 {name=l_MN3_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 400 0 0 {name=MP3 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l_MP3_0 lab=A3}
C {devices/lab_pin.sym} 580 400 0 0 {name=l_MP3_1 lab=S0B}
C {devices/lab_pin.sym} 620 430 0 0 {name=l_MP3_2 lab=Y23}
C {devices/lab_pin.sym} 620 400 0 0 {name=l_MP3_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN4 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l_MN4_0 lab=Y}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_MN4_1 lab=S1B}
C {devices/lab_pin.sym} 820 430 0 0 {name=l_MN4_2 lab=Y01}
C {devices/lab_pin.sym} 820 400 0 0 {name=l_MN4_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 400 0 0 {name=MP4 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l_MP4_0 lab=Y01}
C {devices/lab_pin.sym} 980 400 0 0 {name=l_MP4_1 lab=S1}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l_MP4_2 lab=Y}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l_MP4_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN5 L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l_MN5_0 lab=Y}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l_MN5_1 lab=S1}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l_MN5_2 lab=Y23}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l_MN5_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 400 0 0 {name=MP5 L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l_MP5_0 lab=Y23}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l_MP5_1 lab=S1B}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l_MP5_2 lab=Y}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l_MP5_3 lab=VPB}
