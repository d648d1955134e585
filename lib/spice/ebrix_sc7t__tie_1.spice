* ebrix_sc7t__tie_1: HI = 1, LO = 0. Schematic written apart from the layout.
* HI through a pull-up gated by LO, LO through a pull-down gated by HI: no gate on a rail.
* N 0.42 um is nfet_01v8, P 0.42 um pfet_01v8_hvt.
.subckt ebrix_sc7t__tie_1 HI LO VPWR VGND
XMP HI LO VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN LO HI VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
