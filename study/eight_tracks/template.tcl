# ROW AND SITE
set row_height        3.36      ;# eight Metal1 tracks of 0.42, one more than the library's row
set site_name         hb8_site
set site_width        0.48      ;# Metal2 track pitch, as in the seven-track row
set site_symmetry     Y
set cell_symmetry     {X Y}
set grid              0.005     ;# Magic internal unit

# SUPPLY RAILS
set rail_layer        Metal1
set rail_width        0.28      ;# centred on the cell edge, narrower than an M1.e wide line
set rail_vss_y        0
set rail_vdd_y        3.36

# ROUTING TRACKS
set track_pitch       0.42      ;# Metal1 and Metal3, horizontal
set track_first       1
set track_last        7         ;# tracks 1 to 7 lie inside the cell
set pin_track_first   2         ;# a Via1 landing on track 1 lies 0.175 from the VSS rail, under M1.b
set pin_track_last    6         ;# and one on track 7 as close to the VDD rail
set vertical_offset   0.24      ;# Metal2 and Metal4, x = offset + pitch * j
set vertical_pitch    0.48
set via1_landing_w    0.29      ;# Metal1 under a Via1, along the track
set via1_landing_h    0.21

# DEVICE BANDS
set nmos_bottom       0.27      ;# mirrored poly end caps lie 2 * (0.27 - Gat.c) = Gat.b apart
set nmos_top          0.95      ;# one finger up to 0.68, as in the seven-track row
set pmos_bottom       1.99      ;# pmos_top - 1.10, one finger up to 1.10 as in the seven-track row
set pmos_top          3.09      ;# row_height - 0.27, the end-cap rule at the VDD edge
set gate_contact_y    1.26      ;# track 3, and Cnt.e admits centres from 1.17 to 1.77 for a second height
set gate_length       0.13
set devices           {sg13_lv_nmos sg13_lv_pmos}

# WELL AND IMPLANT
set nwell_bottom      1.47      ;# midway between the bands, 0.52 from each against NW.d and NW.c
set nwell_top         3.40      ;# pmos_top + NW.c, past the cell top for a row with no mirrored row above
set psd_bottom        1.47      ;# with the NWell, 0.52 from each band against pSD.j and pSD.i
set psd_top           3.40      ;# with the NWell, over pmos_top + pSD.i = 3.39

# TAPS
set tap_cell          hb8_tap
set tap_pitch         30        ;# OpenROAD tapcell -distance

# KIT RULES
# The stage appends those of tech/template.tcl, so that each rule is given once.
