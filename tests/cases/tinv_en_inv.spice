* tri-state inverter (4-transistor stack) with its own enable inverter
.subckt tinv_en_inv A EN Y VPWR VGND VPB VNB
*.PININFO A:I EN:I Y:O VPWR:B VGND:B VPB:B VNB:B
XMNI ENB EN VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMPI ENB EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.55 nf=1 m=1
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN2 Y EN n1 VNB sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.55 nf=1 m=1
XMP2 Y ENB p1 VPB sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.55 nf=1 m=1
.ends
