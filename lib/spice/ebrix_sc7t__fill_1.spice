* ebrix_sc7t__fill_1: filler of 1 site; rails, wells and implants only; no devices.
.subckt ebrix_sc7t__fill_1 VPWR VGND
.ends
