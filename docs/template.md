# Row template

The numbers live in `tech/template.tcl`; scripts and tests read them from there. This page says why.

CI does not hold this page's numbers as measurements: they are the template's specification, which the
scripts and tests read from tech/template.tcl; the cells are checked against it by the DRC of each cell, of
cells between taps and of the abutment array, and by the pin-access and tap checks.

| item | value | why |
|---|---|---|
| cell prefix | `vl_` | our own; never `sg13g2_` |
| site | `vl_site12t`, 0.48 x 5.04 um | 0.48 is the kit's Metal2 pitch; 5.04 = 12 Metal1/Metal3 tracks of 0.42 |
| Metal1, Metal3 tracks | horizontal, y = k * 0.42 from the row origin | rails sit on tracks 0 and 12 |
| Metal2 tracks | vertical, x = 0.24 + k * 0.48 | the middle of every site, so no track runs on a cell edge. Not the kit's: its tech LEF gives Metal2 PITCH 0.48 with OFFSET 0, and on that grid 5 of the 8 signal pins hold no Via1 landing at a Metal1 track height. A flow using these cells must make its tracks on this grid (OpenROAD: `make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 ...` from the core's origin, as scripts/pnr.tcl does); lib/ holds no track file |
| VDD / VSS | Metal1, 0.44 wide, centred on y = 5.04 / y = 0 | shared with the flipped neighbour row; the PDN's Metal1 followpins use the same width |
| signal pins | Metal1; each holds a Via1 landing (0.21 x 0.29, upright or lying) centred on a Metal2 track of the grid above at a Metal1 track height | checked for every pin on that grid (scripts/pin_access.tcl accepts either orientation; vl_sdrv_1's Y holds only a lying one) |
| NWell | y = 2.52 to 5.43, the full cell width | the edge between the nMOS and pMOS halves; 5.43 encloses the ntap strip by NW.e (0.24) and overlaps the flipped row above |
| pSD | band y = 2.52 to 4.86, the full cell width, in every cell (Magic `MASKHINTS_PSD`) | abutting cells share one band, so no pSD.b gap (0.31) can form at a cell edge (KIT-FACTS: the pSD trap). 4.86 keeps pSD.c1 (0.03) off the ntap strip |
| tap strips | Activ +-0.15 about y = 0 (ptap, full width) and y = 5.04 (ntap, inset 0.24 for NW.e) | only the tap cell draws them; the ptap's contacts sit one per site at the site centre (x = 0.24, 0.72), the ntap's one contact at the cell's centre (x = 0.48, where its two sites meet: the inset strip holds no more), so every tap contact lies on a 0.48 grid and taps of neighbouring rows stack contact-on-contact or 0.48 apart at any site offset (CntB rules) |
| Activ keep-out | 0.36 from the row edges in tapless cells | leaves the rails' Activ to taps |
| bias track | Metal3 track 11 (y = 4.62) | reserved for Vbn, Vbp, Vref: no cell uses it yet |
| taps | `vl_tap`, 0.96 wide, CLASS CORE WELLTAP; every other cell is tapless | a 0.48-wide tap cannot hold NW.e and a tap; LU.a/LU.b (20 um) set the tap spacing |
| orientation | SYMMETRY X Y; rows alternate N / FS | checked by the abutment array DRC |
