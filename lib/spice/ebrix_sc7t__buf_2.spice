* ebrix_sc7t__buf_2: X = A, an input inverter driving an output inverter. Schematic written apart from the layout.
* Input N 0.42 um is nfet_01v8, P 0.62 um pfet_01v8_hvt; each output device is two fingers,
* N 2 x 0.52 um (nfet_01v8), P 2 x 0.79 um (pfet_01v8_hvt).
.subckt ebrix_sc7t__buf_2 A X VPWR VGND
XMN0 mid A VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 mid A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.62 l=0.15
XMN1 X mid VGND VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN2 X mid VGND VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP1 X mid VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMP2 X mid VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
