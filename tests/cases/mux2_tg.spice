* 2:1 transmission-gate mux with its own select inverter: TG0 passes A0 when S=0, TG1 passes A1 when S=1
.subckt mux2_tg A0 A1 S Y VPWR VGND VPB VNB
*.PININFO A0:I A1:I S:I Y:O VPWR:B VGND:B VPB:B VNB:B
XMNI SB S VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPI SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.55 nf=1 m=1
XMN0 Y SB A0 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP0 Y S A0 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.55 nf=1 m=1
XMN1 Y S A1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP1 Y SB A1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.55 nf=1 m=1
.ends
