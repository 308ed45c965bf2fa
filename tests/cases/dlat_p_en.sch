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
C {devices/ipin.sym} -400 -300 0 0 {name=p_D lab=D}
C {devices/ipin.sym} -400 -260 0 0 {name=p_CLK lab=CLK}
C {devices/ipin.sym} -400 -220 0 0 {name=p_EN lab=EN}
C {devices/opin.sym} 400 -180 0 0 {name=p_Q lab=Q}
C {devices/iopin.sym} 500 -140 0 0 {name=p_VPWR lab=VPWR}
C {devices/iopin.sym} 500 -100 0 0 {name=p_VGND lab=VGND}
C {devices/iopin.sym} 500 -60 0 0 {name=p_VPB lab=VPB}
C {devices/iopin.sym} 500 -20 0 0 {name=p_VNB lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNga L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l_MNga_0 lab=GB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l_MNga_1 lab=CLK}
C {devices/lab_pin.sym} 20 130 0 0 {name=l_MNga_2 lab=sg}
C {devices/lab_pin.sym} 20 100 0 0 {name=l_MNga_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNgb L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l_MNgb_0 lab=sg}
C {devices/lab_pin.sym} 180 100 0 0 {name=l_MNgb_1 lab=EN}
C {devices/lab_pin.sym} 220 130 0 0 {name=l_MNgb_2 lab=VGND}
C {devices/lab_pin.sym} 220 100 0 0 {name=l_MNgb_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 100 0 0 {name=MPga L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l_MPga_0 lab=VPWR}
C {devices/lab_pin.sym} 380 100 0 0 {name=l_MPga_1 lab=CLK}
C {devices/lab_pin.sym} 420 130 0 0 {name=l_MPga_2 lab=GB}
C {devices/lab_pin.sym} 420 100 0 0 {name=l_MPga_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 100 0 0 {name=MPgb L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l_MPgb_0 lab=VPWR}
C {devices/lab_pin.sym} 580 100 0 0 {name=l_MPgb_1 lab=EN}
C {devices/lab_pin.sym} 620 130 0 0 {name=l_MPgb_2 lab=GB}
C {devices/lab_pin.sym} 620 100 0 0 {name=l_MPgb_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MNc L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l_MNc_0 lab=G}
C {devices/lab_pin.sym} 780 100 0 0 {name=l_MNc_1 lab=GB}
C {devices/lab_pin.sym} 820 130 0 0 {name=l_MNc_2 lab=VGND}
C {devices/lab_pin.sym} 820 100 0 0 {name=l_MNc_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 100 0 0 {name=MPc L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l_MPc_0 lab=VPWR}
C {devices/lab_pin.sym} 980 100 0 0 {name=l_MPc_1 lab=GB}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l_MPc_2 lab=G}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l_MPc_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MNia L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l_MNia_0 lab=ni}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l_MNia_1 lab=D}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l_MNia_2 lab=VGND}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l_MNia_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MNie L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l_MNie_0 lab=X}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l_MNie_1 lab=G}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l_MNie_2 lab=ni}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l_MNie_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 400 0 0 {name=MPia L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l_MPia_0 lab=VPWR}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_MPia_1 lab=D}
C {devices/lab_pin.sym} 20 430 0 0 {name=l_MPia_2 lab=pi}
C {devices/lab_pin.sym} 20 400 0 0 {name=l_MPia_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 400 0 0 {name=MPie L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l_MPie_0 lab=pi}
C {devices/lab_pin.sym} 180 400 0 0 {name=l_MPie_1 lab=GB}
C {devices/lab_pin.sym} 220 430 0 0 {name=l_MPie_2 lab=X}
C {devices/lab_pin.sym} 220 400 0 0 {name=l_MPie_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNo L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l_MNo_0 lab=Q}
C {devices/lab_pin.sym} 380 400 0 0 {name=l_MNo_1 lab=X}
C {devices/lab_pin.sym} 420 430 0 0 {name=l_MNo_2 lab=VGND}
C {devices/lab_pin.sym} 420 400 0 0 {name=l_MNo_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 400 0 0 {name=MPo L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l_MPo_0 lab=VPWR}
C {devices/lab_pin.sym} 580 400 0 0 {name=l_MPo_1 lab=X}
C {devices/lab_pin.sym} 620 430 0 0 {name=l_MPo_2 lab=Q}
C {devices/lab_pin.sym} 620 400 0 0 {name=l_MPo_3 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNfa L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l_MNfa_0 lab=nf}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_MNfa_1 lab=Q}
C {devices/lab_pin.sym} 820 430 0 0 {name=l_MNfa_2 lab=VGND}
C {devices/lab_pin.sym} 820 400 0 0 {name=l_MNfa_3 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNfe L=0.15 W=wn nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l_MNfe_0 lab=X}
C {devices/lab_pin.sym} 980 400 0 0 {name=l_MNfe_1 lab=GB}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l_MNfe_2 lab=nf}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l_MNfe_3 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 400 0 0 {name=MPfa L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l_MPfa_0 lab=VPWR}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l_MPfa_1 lab=Q}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l_MPfa_2 lab=pf}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l_MPfa_3 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 400 0 0 {name=MPfe L=0.15 W=wp nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l_MPfe_0 lab=pf}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l_MPfe_1 lab=G}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l_MPfe_2 lab=X}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l_MPfe_3 lab=VPB}
