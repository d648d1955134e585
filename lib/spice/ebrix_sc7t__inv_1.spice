* ebrix_sc7t__inv_1: static inverter. Schematic written apart from the layout.
* N 0.52 um is nfet_01v8 (0.42 um and up); P 0.79 um is pfet_01v8_hvt.
.subckt ebrix_sc7t__inv_1 A Y VPWR VGND
XMN Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
