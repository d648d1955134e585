# tapcell's checkerboard puts a tap every 27.6 um in a row and shifts the next row by 13.8 um
# (every 13.8 um in the first and last rows), so each point of a row lies within 13.8 um in x of
# a tap in one of the two rows that share its nwell, and likewise its pwell: 14.0 um with one row
# height of 2.38 um across, under LU.2 and LU.3's 15 um (block/result.py measures it). 13.8 um is
# 30 sites, so no tap moves to meet the site grid; 32 sites (14.72 um) would reach 14.9 um and
# leave no room for a tap placed a site off.
tapcell \
  -distance 13.8 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
