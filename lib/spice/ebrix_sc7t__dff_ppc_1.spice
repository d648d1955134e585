* ebrix_sc7t__dff_ppc_1: positive-edge master-slave flip-flop, PowerPC style (transmission-gate latches
* with clocked feedback inverters), Q = D after CLK rises. Schematic written apart from the layout.
* Master and slave devices are N 0.36 um (special_nfet_01v8) and P 0.47 um (pfet_01v8_hvt), the most that
* two stacked gate contacts in one column allow. The master inverter's pull-up XMP3 is 0.79 um: it charges
* the slave node through the slave gate and so sets the Q fall, and its column has a single gate contact,
* so the P diffusion widens under that gate alone. Clock inverters are the smallest, N 0.42 um (nfet_01v8)
* and P 0.42 um (pfet_01v8_hvt): larger ones add CLK load but barely speed the Q fall. The output inverter
* is the largest allowed, N 0.52 um (nfet_01v8) and P 0.79 um (pfet_01v8_hvt), for Q drive.
.subckt ebrix_sc7t__dff_ppc_1 D CLK Q VPWR VGND
XMN0 clkn CLK VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP0 clkn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 clkp clkn VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 clkp clkn VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 m1 clkn D VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP2 m1 clkp D VPWR sky130_fd_pr__pfet_01v8_hvt w=0.47 l=0.15
XMN3 m2 m1 VGND VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP3 m2 m1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
XMN4 m1 clkp xmn VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN5 xmn m2 VGND VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP4 m1 clkn xmp VPWR sky130_fd_pr__pfet_01v8_hvt w=0.47 l=0.15
XMP5 xmp m2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.47 l=0.15
XMN6 s1 clkp m2 VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP6 s1 clkn m2 VPWR sky130_fd_pr__pfet_01v8_hvt w=0.47 l=0.15
XMN7 s2 s1 VGND VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP7 s2 s1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.47 l=0.15
XMN8 s1 clkn xsn VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMN9 xsn s2 VGND VGND sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMP8 s1 clkp xsp VPWR sky130_fd_pr__pfet_01v8_hvt w=0.47 l=0.15
XMP9 xsp s2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.47 l=0.15
XMN10 Q s1 VGND VGND sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMP10 Q s1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends
