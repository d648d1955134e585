# tapcell's checkerboard puts a tap every 2 x 13.8 um in a row and shifts the next row by 13.8 um,
# so each point of a row lies within 13.8 um in x of a tap in one of the two rows that share its
# nwell, and likewise its pwell; with one row height of 2.38 um across that is 14.0 um, under
# LU.2 and LU.3's 15 um. 13.8 um is 30 sites, so no tap is moved to meet the site grid.
tapcell \
  -distance 13.8 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
