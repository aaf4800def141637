# Magic: extract a merged block GDS for LVS.  env: GDS, TOP.  Writes TOP.spice in the current folder.
# Flattened first: a tapless cell's wells reach the rails only through the taps beside it, so its
# subcircuit alone would have floating bulks.  -dotoplabels keeps only the top's pin labels: the
# cells' own (A, Y in every inverter) would otherwise give many of the block's nets one name.
gds readonly true
gds read $env(GDS)
load $env(TOP)
flatten -dotoplabels flat_$env(TOP)
load flat_$env(TOP)
extract style ngspice(lvs)
extract do local
extract all
ext2spice lvs
ext2spice -o $env(TOP).spice
quit -noprompt
