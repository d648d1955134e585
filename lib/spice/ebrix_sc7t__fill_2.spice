* ebrix_sc7t__fill_2: filler of 2 sites; rails, wells and implants only; no devices.
.subckt ebrix_sc7t__fill_2 VPWR VGND
.ends
