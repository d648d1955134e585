* ebrix_sc7t__tap_1: ties the nwell to VPWR and the substrate to VGND; no devices.
.subckt ebrix_sc7t__tap_1 VPWR VGND
.ends
