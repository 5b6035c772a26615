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

# KIT RULES THE TEMPLATE RESTS ON
set rule(Gat.a)       0.13      ;# GatPoly width, the 1.2 V channel length
set rule(Gat.b)       0.18      ;# GatPoly space
set rule(Gat.c)       0.18      ;# GatPoly extension over Activ
set rule(Cnt.a)       0.16      ;# Cont size
set rule(Cnt.e)       0.14      ;# Cont on GatPoly to Activ
set rule(M1.a)        0.16      ;# Metal1 width
set rule(M1.b)        0.18      ;# Metal1 space
set rule(M1.e_width)  0.30      ;# a wider Metal1 line needs M1.e spacing
set rule(V1.a)        0.19      ;# Via1 size
set rule(V1.c)        0.01      ;# Metal1 enclosure of Via1
set rule(V1.c1)       0.05      ;# the same on two opposite sides
set rule(NW.c)        0.31      ;# NWell enclosure of P+Activ
set rule(NW.d)        0.31      ;# NWell space to N+Activ
set rule(pSD.i)       0.30      ;# pSD enclosure of the PMOS band
set rule(pSD.j)       0.30      ;# pSD space to the NMOS band
set rule(LU.b)        20        ;# any Activ to its well tie
