# vireo-link row template: the one place for the numbers every cell, script and test reads.
# Microns. A row is 12 Metal1/Metal3 tracks of 0.42 tall; the site is one Metal2 pitch wide.
namespace eval tpl {
    variable prefix      vl_
    variable site        vl_site12t
    variable site_w      0.48
    variable row_h       5.04
    variable m1_pitch    0.42    ;# Metal1 and Metal3 horizontal tracks at y = k*0.42 from the row origin
    variable m2_pitch    0.48    ;# Metal2 vertical tracks at x = 0.24 + k*0.48 (the middle of each site)
    variable m2_offset   0.24
    variable rail_w      0.44    ;# VDD/VSS on Metal1, centred on the row edges (y = 0 and y = row_h)
    variable nw_edge     2.52    ;# NWell from here up to the top edge and past it (shared with the flipped row)
    variable nw_top      5.43    ;# NWell top: encloses the ntap strip (edge + 0.15) by NW.e 0.24
    variable psd_bot     2.52    ;# pSD band drawn full-width in every cell (MASKHINTS_PSD), so abutting
    variable psd_top     4.86    ;#   cells share one band and no pSD.b gap forms at cell edges
    variable tap_half    0.15    ;# tap Activ strips run +-0.15 about the rail centre lines
    variable keepout     0.36    ;# no Activ of a tapless cell closer than this to the row edges
    variable bias_track  11      ;# Metal3 track reserved for bias nets (Vbn, Vbp, Vref): y = 11*0.42 = 4.62
    variable via1_land   {0.21 0.29}   ;# Metal1 landing of a vertical Via1 (kit tech LEF Via1 variant), w x h
}
